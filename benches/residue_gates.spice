* Residue path phase gates
* Time the FIA and loop-filter switches from the raw phases, as the core does.
Xgate_amplify amplify amplify_on amplify_on_b amplify_late_b vdd 0 maazo_phase_gate
Xgate_amplify_off amplify amplify_late_b amplify_off amplify_off_b vdd 0 maazo_phase_gate_off
Xgate_reset reset reset_on reset_on_b reset_late_b vdd 0 maazo_phase_gate
Xgate_share1 share1 share1_on share1_on_b share1_late_b vdd 0 maazo_phase_gate
Xgate_share1_off share1 share1_late_b share1_off share1_off_b vdd 0 maazo_phase_gate_off
Xgate_share2 share2 share2_on share2_on_b share2_late_b vdd 0 maazo_phase_gate
Xgate_read read read_on read_on_b read_late_b vdd 0 maazo_phase_gate
Xgate_read_off read read_late_b read_off read_off_b vdd 0 maazo_phase_gate_off
Xgate_zero zero zero_on zero_on_b zero_late_b vdd 0 maazo_phase_gate
Xgate_clear clear clear_on clear_on_b clear_late_b vdd 0 maazo_phase_gate
