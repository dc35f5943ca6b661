// Maazo control around the model's core

`timescale 1ns / 1ps

module maazo_control_bench;

  localparam real Period = 50.0;
  localparam int ConversionClocks = 400;
  localparam int FirstClock = 3;            // the first conversion starts on the third rising edge after release

  logic        clk = 1'b0, rst_n = 1'b0, decision = 1'b0;
  logic        track, top_reset, strobe, amplify, fia_reset, zero, share1, share2, read, clear, valid;
  logic [4:0]  coarse_up, coarse_down;
  logic [5:0]  fine_up, fine_down;
  logic [11:0] code;

  maazo_control dut (.*);

  always #(Period / 2) clk = ~clk;

  // Take the model's parameters and the inputs from the run's folder
  `include "maazo_control_settings.svh"

  // Count rising edges since the release
  int cycle = 0;

  always @(posedge clk) if (rst_n) cycle <= cycle + 1;

  // Find the conversion of a clock
  function automatic int conversion_at(input int at);
    int index = (at - FirstClock) / ConversionClocks;
    if (index < 0) index = 0;
    if (index > Inputs - 1) index = Inputs - 1;
    return index;
  endfunction

  // Hold the input on the top plates as the bottom plates open
  // Take no input charge while top_reset still holds the top plates at vcm, as the array does.
  real held = 0.0;

  always @(negedge track) held = top_reset === 1'b0 ? -attenuation * inputs[conversion_at(cycle)] : 0.0;

  // Sum the switched DAC steps in the order of the model's search
  function automatic real top_plate();
    real top = held;
    if (top_reset !== 1'b0) return 0.0;
    for (int i = 0; i < 5; i++)
      if (coarse_up[4 - i] && !coarse_down[4 - i])      top = top + attenuation * coarse_steps[i];
      else if (coarse_down[4 - i] && !coarse_up[4 - i]) top = top - attenuation * coarse_steps[i];
    for (int i = 0; i < 6; i++)
      if (fine_up[5 - i] && !fine_down[5 - i])          top = top + attenuation * fine_steps[i];
      else if (fine_down[5 - i] && !fine_up[5 - i])     top = top - attenuation * fine_steps[i];
    return top;
  endfunction

  // Flag DAC outputs that are unknown
  function automatic logic dac_unknown();
    return $isunknown({coarse_up, coarse_down, fine_up, fine_down});
  endfunction

  // Decide on the top plates plus the held loop read
  real integrator1 = 0.0, integrator2 = 0.0, loop_read = 0.0, load = 0.0, filter_output;

  always @(posedge strobe)
    if (dac_unknown()) decision = 1'bx;
    else               decision = top_plate() + comparator_weight * loop_read + comparator_offset > 0.0;

  // Advance the loop filter as the model's share_and_read does
  always @(posedge amplify) load = fia_gain * top_plate();

  always @(negedge share1) integrator1 = integrator1_keep * integrator1 + integrator1_take * load;

  always @(negedge share2) integrator2 = integrator2_keep * integrator2 + integrator2_take * integrator1;

  always @(negedge read) begin
    filter_output = read_gain1 * integrator1 + read_gain2 * integrator2;
    integrator1 = integrator1 - read_loss1 * filter_output;
    integrator2 = integrator2 - read_loss2 * filter_output;
    loop_read = zero === 1'b0 ? buffer_gain * filter_output : 0.0;
  end

  always @(posedge clear) begin
    integrator1 = 0.0;
    integrator2 = 0.0;
  end

  // Hold the second pair at vcm while zero resets the coupling capacitors
  always @(posedge zero) loop_read = 0.0;

  // Report each estimate's coarse and fine codes
  always @(negedge clk)
    if (rst_n && amplify === 1'b1) $display("estimate %0d %b %b", cycle, coarse_up, fine_up);

  // Report each valid pulse with its length in clocks
  int valid_rise = 0, valid_clocks = 0;

  always @(negedge clk)
    if (rst_n) begin
      if ($isunknown(valid)) $display("valid unknown %0d", cycle);
      if (valid === 1'b1) begin
        if (valid_clocks == 0) valid_rise = cycle;
        valid_clocks++;
      end else if (valid_clocks > 0) begin
        $display("valid %0d %0d", valid_rise, valid_clocks);
        valid_clocks = 0;
      end
    end

  // Read the code where each conversion's valid is due
  always @(negedge clk)
    if (rst_n && cycle >= FirstClock + ConversionClocks - 1 && (cycle - FirstClock + 1) % ConversionClocks == 0
        && (cycle - FirstClock + 1) / ConversionClocks <= Inputs)
      $display("result %0d %b", (cycle - FirstClock + 1) / ConversionClocks - 1, code);

  // Release reset between edges and run half a conversion past the last
  initial begin
    #(2.2 * Period) rst_n = 1'b1;
    wait (cycle == FirstClock + ConversionClocks * Inputs + ConversionClocks / 2);
    @(negedge clk);
    if (valid_clocks > 0) $display("valid %0d %0d", valid_rise, valid_clocks);
    $display("done");
    $finish;
  end

endmodule
