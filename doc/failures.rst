Design failures
===============

Each entry is a failure met while the converter was designed, with its cause and the fix that now stands. The figures are from the schematic at the named corner unless an entry says otherwise.

Switching network
-----------------

The vcm switch settled too slowly at ss_cold
   An nfet_01v8_lvt with 0.8 V terminals and its gate at vdd has about 27 kOhm um of on-resistance at ss_cold against 1.6 at tt, so at 1.25 um per C1 the MSB move missed 13 bits by 0.74 mV after 25 ns. The switch is now 2 um per C1 (32 um for the MSB), which leaves 0.064 mV.

The booster's gate drained during long tracks at ff_hot
   The precharge pfet at L = 0.15 um leaked from the boosted node to vdd, so the gate fell from 3.09 to 2.33 V over 20 us of track. At L = 0.5 um the droop is 10 mV over 20 us.

Break-before-make was too thin with plain inverter drivers
   The vcm switch turned off only 3 ps before the vrefn switch turned on at ff_hot. The weak turn-on device of each reference driver is now at L = 0.5 um, which gives 70 ps or more at every corner.

The first drivers were too many devices
   A NAND interlock cost 18 transistors per capacitor (232 a side) and slowed every system bench. A NOR for the vcm switch and inverters with threshold-based break-before-make need 12 per capacitor (166 a side).

Benches and tools
-----------------

d_cosim hung on a wide output port
   With the control logic behind one 45-bit output port, ngspice stopped advancing as soon as any of the port's bits 16 to 31 changed; a 15-bit port, or a bit at 32 or above, ran normally. The wrapper now has three 15-bit output ports, and the node list in the control subcircuit follows them in order, most significant bit first.

A 0.1 ns print step made every transient slow
   ngspice caps its largest time step at the print step, so the CDAC bench took 6 minutes a corner. A 1 ns print step gives the same figures in about 40 s, and the converter benches use 0.5 ns.
