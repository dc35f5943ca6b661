// Maazo control reset test

`timescale 1ns / 1ps

module maazo_control_reset;

  localparam real Period = 50.0;
  localparam int Outputs = 45;

  // Leave every input unknown until the test drives it, as at power-up
  logic        clk, rst_n, decision;
  logic        track, top_reset, strobe, amplify, fia_reset, zero, share1, share2, read, clear, valid;
  logic [4:0]  coarse_up, coarse_down;
  logic [5:0]  fine_up, fine_down;
  logic [11:0] code;

  maazo_control dut (.*);

  wire [Outputs-1:0] outputs = {valid, code, clear, read, share2, share1, zero, fia_reset, amplify,
                                fine_down, fine_up, coarse_down, coarse_up, strobe, top_reset, track};

  function automatic string output_name(input int index);
    if (index == 0)  return "track";
    if (index == 1)  return "top_reset";
    if (index == 2)  return "strobe";
    if (index < 8)   return $sformatf("coarse_up[%0d]", index - 3);
    if (index < 13)  return $sformatf("coarse_down[%0d]", index - 8);
    if (index < 19)  return $sformatf("fine_up[%0d]", index - 13);
    if (index < 25)  return $sformatf("fine_down[%0d]", index - 19);
    if (index == 25) return "amplify";
    if (index == 26) return "fia_reset";
    if (index == 27) return "zero";
    if (index == 28) return "share1";
    if (index == 29) return "share2";
    if (index == 30) return "read";
    if (index == 31) return "clear";
    if (index < 44)  return $sformatf("code[%0d]", index - 32);
    return "valid";
  endfunction

  // Run the clock once the test starts it
  logic running = 1'b0;

  always #(Period / 2) if (running) clk = ~clk;

  // Answer each strobe with a known pseudo-random decision
  logic [15:0] pattern = 16'hace1;

  always @(posedge strobe)
    if (running) begin
      pattern  = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      decision = pattern[0];
    end

  // Note unknown output bits every 5 ns over a span
  logic [Outputs-1:0] seen;

  task automatic watch(input real span);
    real elapsed = 1.0;
    #1;
    while (1) begin
      for (int i = 0; i < Outputs; i++) if ($isunknown(outputs[i])) seen[i] = 1'b1;
      if (elapsed + 5.0 >= span) break;
      #5;
      elapsed += 5.0;
    end
    #(span - elapsed);
  endtask

  // Report the unknown output bits of one reset
  task automatic report(input string label);
    string names = "";
    int count = 0;
    for (int i = 0; i < Outputs; i++)
      if (seen[i]) begin
        count++;
        names = {names, " ", output_name(i)};
      end
    $display("reset %s %0d%s", label, count, names);
  endtask

  // Hold reset for a span, release it and watch six clocks
  task automatic reset_for(input string label, input real hold);
    seen  = '0;
    rst_n = 1'b0;
    watch(hold);
    rst_n = 1'b1;
    watch(6 * Period);
    report(label);
  endtask

  // Stop a test that waits for a phase that never comes
  initial begin
    #(4000 * Period);
    $display("timeout");
    $finish;
  end

  initial begin
    // Reset at power-up, first with the clock unknown
    #100;
    seen  = '0;
    rst_n = 1'b0;
    watch(110);
    clk      = 1'b0;
    decision = 1'b0;
    running  = 1'b1;
    watch(190);
    rst_n = 1'b1;
    watch(6 * Period);
    report("power_up");

    // Reset on the rising edge of the coarse search's third decision
    @(negedge track);
    repeat (3) @(posedge clk);
    reset_for("mid_coarse", 2 * Period);

    // Reset on a falling edge in the second fine conversion's search
    @(posedge amplify);
    repeat (6) @(negedge clk);
    reset_for("mid_fine", 3 * Period);

    // Reset on the falling edge while the last sample clears the loop
    @(posedge clear);
    @(negedge clk);
    reset_for("last_clear", 2 * Period);

    // Reset between edges while valid is high
    @(posedge valid);
    #13.7;
    reset_for("asynchronous", 2 * Period + 11.9);

    // Reset for less than a clock between edges while the FIA amplifies
    @(posedge amplify);
    #7.3;
    reset_for("short_pulse", 11.1);

    $display("done");
    $finish;
  end

endmodule
