// Maazo control bench

`timescale 1ns / 1ps

module maazo_control_tb;

  logic        clk = 1'b0, rst_n = 1'b0, decision;
  logic        track, top_reset, strobe, amplify, fia_reset, zero, share1, share2, read, clear, valid;
  logic [4:0]  coarse_up, coarse_down;
  logic [5:0]  fine_up, fine_down;
  logic [11:0] code;

  maazo_control dut (.*);

  always #25 clk = ~clk;

  // Model the array, comparator and loop ideally
  real vin, held, loop_state1, loop_state2, loop_read, residue;
  real coarse_weight[5] = '{37.5e-3, 75e-3, 150e-3, 300e-3, 600e-3};
  real fine_weight[6]   = '{2.34375e-3, 4.6875e-3, 9.375e-3, 18.75e-3, 37.5e-3, 75e-3};

  function automatic real dac();
    real sum = 0.0;
    for (int i = 0; i < 5; i++) sum += (int'(coarse_up[i]) - int'(coarse_down[i])) * coarse_weight[i];
    for (int i = 0; i < 6; i++) sum += (int'(fine_up[i]) - int'(fine_down[i])) * fine_weight[i];
    return sum;
  endfunction

  // Decide on the residue plus the loop term
  always @(posedge strobe) begin
    residue  = dac() - held;
    decision = (residue + 0.5 * loop_read > 0.0);
  end

  always @(negedge track) held = vin;

  // Integrate the fine residue as the loop filter does
  real fine_residue;
  always @(posedge amplify) fine_residue = dac() - held;
  always @(negedge share1) loop_state1 = 0.8 * loop_state1 + 0.2 * 8.0 * fine_residue;
  always @(negedge share2) loop_state2 = 0.44 * loop_state2 + 0.56 * loop_state1;
  always @(negedge read)   loop_read = loop_state1 + loop_state2;
  always @(posedge clear) begin loop_state1 = 0.0; loop_state2 = 0.0; end

  int failures = 0;
  int expected;

  task automatic convert(input real value);
    vin = value;
    @(posedge valid);
    @(posedge valid);
    expected = $rtoi((value + 1.2) / 2.4 * 4096.0);
    if (expected > 4095) expected = 4095;
    if (expected < 0) expected = 0;
    $display("input %8.4f V  code %4d  expected %4d", value, code, expected);
    if (code > expected + 1 || code + 1 < expected) failures++;
  endtask

  initial begin
    decision = 1'b0;
    loop_state1 = 0.0; loop_state2 = 0.0; loop_read = 0.0; held = 0.0;
    vin = 0.0;
    #230 rst_n = 1'b1;
    convert(0.0371);
    convert(-0.8123);
    convert(0.9482);
    convert(1.3);
    convert(-1.3);
    convert(0.0);
    $display("%0d failures", failures);
    $finish;
  end

endmodule
