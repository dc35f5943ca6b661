// Maazo conversion control


`timescale 1ns / 1ps
module maazo_control
  import maazo_weights::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,       // comparator outp: top plates plus loop term above zero
  output logic        track,
  output logic        top_reset,
  output logic        strobe,
  output logic [4:0]  coarse_up,
  output logic [4:0]  coarse_down,
  output logic [5:0]  fine_up,
  output logic [5:0]  fine_down,
  output logic        amplify,
  output logic        fia_reset,
  output logic        zero,
  output logic        share1,
  output logic        share2,
  output logic        read,
  output logic        clear,
  output logic [11:0] code,
  output logic        valid
);

  // Name the segments of a sample period
  // The 50 clocks of a sample period run as six segments: track from clock 47 to clock 5 (nine
  // clocks), the coarse search in clocks 6 to 10 (five) and four fine conversions of nine clocks.
  // A fine conversion's code is a one followed by its index in two bits.
  localparam logic [2:0] Track = 3'b000, Coarse = 3'b001, Fine0 = 3'b100, Fine3 = 3'b111;

  // Count the steps of a segment in a Johnson code
  // Nine states of five bits, one bit changing on each clock, each state decoded from two adjacent
  // bits, so that the decodes do not glitch. Track ends on step 8 and the coarse search starts on
  // step 4, so that every segment ends on step 8.
  localparam logic [4:0] ResetStep = 5'b00001;    // clock 47, where every conversion ends
  logic [4:0] step;
  logic [8:0] at;
  logic [2:0] segment;
  logic [2:0] sample;
  logic       fine, last;

  assign at[0] =  step[0] & !step[1];
  assign at[1] =  step[1] & !step[2];
  assign at[2] =  step[2] & !step[3];
  assign at[3] =  step[3] & !step[4];
  assign at[4] =  step[4] &  step[0];
  assign at[5] = !step[0] &  step[1];
  assign at[6] = !step[1] &  step[2];
  assign at[7] = !step[2] &  step[3];
  assign at[8] = !step[3] &  step[4];

  assign fine = segment[2];
  assign last = sample == 3'd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) step <= ResetStep;
    else        step <= {step[3:0] | {4{segment == Track && at[8]}}, !(step[4] && step[3])};

  // Count segments and samples once a segment
  logic segment_clock;
  maazo_clock_gate segment_gate (.rst_n, .clock(clk), .enable(at[8]), .gated_clock(segment_clock));

  always_ff @(posedge segment_clock or negedge rst_n)
    if (!rst_n) begin
      segment <= Track;
      sample  <= 3'd7;
    end else begin
      case (segment)
        Track:   segment <= Coarse;
        Coarse:  segment <= Fine0;
        Fine3:   segment <= Track;
        default: segment <= segment + 3'd1;
      endcase
      if (segment == Track) sample <= sample + 3'd1;
    end

  // Decode the whole-clock phases of the next clock
  logic       share2_enable, scaling, load;
  logic [7:0] phases, next_phases;
  logic       fine_end, primed;

  assign fine_end    = last && segment == Fine3 && at[8];
  assign load        = last && segment == Track && at[1] && primed;
  assign phases      = {top_reset, amplify, fia_reset, zero, clear, share2_enable, scaling, valid};
  assign next_phases = {segment == Track && !at[7] && !at[8],
                        fine && at[5],
                        !(fine && (at[5] || at[6])),
                        (fine && (at[5] || at[6])) || fine_end,
                        fine_end,
                        fine && at[6],
                        fine_end || (last && segment == Track && at[0]),
                        load};

  // Register them on the rising edge, clocked only when one changes
  logic phase_clock;
  maazo_clock_gate phase_gate (.rst_n, .clock(clk), .enable(next_phases != phases), .gated_clock(phase_clock));

  always_ff @(posedge phase_clock or negedge rst_n)
    if (!rst_n) {top_reset, amplify, fia_reset, zero, clear, share2_enable, scaling, valid} <= 8'b10111000;
    else        {top_reset, amplify, fia_reset, zero, clear, share2_enable, scaling, valid} <= next_phases;

  // Gate the half-clock phases from the clock
  // Each gate's enable names the next clock, and the gate holds it while the clock is high. Strobe
  // pulses in the coarse search and in steps 0 to 5 of each fine conversion.
  logic strobe_clock, share1_clock, read_clock;

  maazo_clock_gate #(.OpenInReset(1'b0)) strobe_gate (
    .rst_n, .clock(clk), .gated_clock(strobe_clock),
    .enable((segment == Track && at[8]) || segment == Coarse || (fine && step[0]) ||
            (fine && segment != Fine3 && at[8])));
  maazo_clock_gate #(.OpenInReset(1'b0)) share1_gate (
    .rst_n, .clock(clk), .gated_clock(share1_clock), .enable(fine && at[6]));
  // Reset leaves the logic at clock 47, whose read enable would pass a runt read if rst_n rose while the
  // clock is high, so reset closes that enable too.
  maazo_clock_gate #(.OpenInReset(1'b0)) read_gate (
    .rst_n, .clock(clk), .gated_clock(read_clock),
    .enable(rst_n && ((fine && at[7]) || (last && segment == Track && at[0]))));

  // Force them low in reset
  // A kit gate's output is unknown until its clock first falls.
  assign strobe = strobe_clock & rst_n;
  assign share1 = share1_clock & rst_n;
  assign read   = read_clock & rst_n;
  assign share2 = ~clk & share2_enable;

  // Clock the falling-edge registers through gates that open for a whole clock
  // Each enable names the next clock, like those of the phases above, and the registers take the
  // gated clock's falling edge in the middle of that clock.
  logic coarse_clock, fine_high_clock, fine_low_clock, decide, next_fine;

  assign decide    = step[0] || step[1];                                   // steps 0 to 5
  assign next_fine = (fine && segment != Fine3 && at[8]) || (segment == Coarse && at[8]);

  maazo_clock_gate coarse_gate (
    .rst_n, .clock(clk), .gated_clock(coarse_clock),
    .enable((segment == Coarse && !at[8]) || (segment == Track && (at[0] || at[7] || at[8])) ||
            (segment == Fine3 && at[8])));
  maazo_clock_gate fine_high_gate (
    .rst_n, .clock(clk), .gated_clock(fine_high_clock),
    .enable(next_fine || (fine && (at[0] || at[1] || at[6]))));
  maazo_clock_gate fine_low_gate (
    .rst_n, .clock(clk), .gated_clock(fine_low_clock),
    .enable(fine && (at[2] || at[3] || at[4] || at[6])));

  // Search the coarse section, back to vcm before track
  // Track rises on the falling edge of clock 48 and falls on that of clock 5. Each register takes the
  // level it holds in its clock, so that an edge that an open gate passes after reset changes nothing.
  // Reset holds the input switches open: a booster charges its capacitor only while they are open, and
  // after power-up the first track needs that charge as every later one does.
  always_ff @(negedge coarse_clock or negedge rst_n)
    if (!rst_n) begin
      track       <= 1'b0;
      coarse_up   <= '0;
      coarse_down <= '0;
    end else begin
      track <= segment == Track && !at[0] && !at[8];
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (segment != Coarse) begin
          coarse_up[bit_index]   <= 1'b0;
          coarse_down[bit_index] <= 1'b0;
        end else if (at[8 - bit_index]) begin
          coarse_up[bit_index]   <= !decision;
          coarse_down[bit_index] <= decision;
        end
    end

  // Search the fine section, back to vcm once the FIA is done
  // The three high bits and the three low bits each have their own gate, so that each register sees
  // four clocks of a fine conversion and not seven. Outside the fine conversions they clear, as the
  // coarse registers do outside the coarse search.
  always_ff @(negedge fine_high_clock or negedge rst_n)
    if (!rst_n) begin
      fine_up[5:3]   <= '0;
      fine_down[5:3] <= '0;
    end else begin
      for (int bit_index = 3; bit_index < 6; bit_index++)
        if (!fine || !decide) begin
          fine_up[bit_index]   <= 1'b0;
          fine_down[bit_index] <= 1'b0;
        end else if (at[5 - bit_index]) begin
          fine_up[bit_index]   <= !decision;
          fine_down[bit_index] <= decision;
        end
    end

  always_ff @(negedge fine_low_clock or negedge rst_n)
    if (!rst_n) begin
      fine_up[2:0]   <= '0;
      fine_down[2:0] <= '0;
    end else begin
      for (int bit_index = 0; bit_index < 3; bit_index++)
        if (!fine || !decide) begin
          fine_up[bit_index]   <= 1'b0;
          fine_down[bit_index] <= 1'b0;
        end else if (at[5 - bit_index]) begin
          fine_up[bit_index]   <= !decision;
          fine_down[bit_index] <= decision;
        end
    end

  // Accumulate the weighted estimates
  // Each estimate is added on the rising edge that ends the clock after its last fine decision,
  // once that decision is held in fine_up. The sum sees the estimate only while amplify is high,
  // so that it settles once an estimate and not at every decision.
  logic [4:0]                 estimate_index;
  logic [9:0]                 estimate;
  logic [3:0]                 estimate_weight;
  logic [12:0]                weighted;
  logic [AccumulatorBits-1:0] accumulator;
  logic                       accumulator_clock;

  // Gate the phases' clock, which has an edge wherever amplify falls
  maazo_clock_gate accumulator_gate (.rst_n, .clock(phase_clock), .enable(fine && at[6]),
                                     .gated_clock(accumulator_clock));

  assign estimate_index  = {sample, segment[1:0]};
  assign estimate_weight = weight(estimate_index);
  assign estimate        = ({1'b0, coarse_up, 4'b0} + {4'b0, fine_up}) & {10{amplify}};

  // Weight it by shifts and adds
  assign weighted = (estimate_weight[3] ? {estimate, 3'b0} : 13'd0) +
                    (estimate_weight[2] ? {1'b0, estimate, 2'b0} : 13'd0) +
                    (estimate_weight[1] ? {2'b0, estimate, 1'b0} : 13'd0) +
                    (estimate_weight[0] ? {3'b0, estimate} : 13'd0);

  always_ff @(posedge accumulator_clock or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      primed      <= 1'b0;
    end else begin
      accumulator <= (estimate_index == 5'd0 ? '0 : accumulator) + AccumulatorBits'(weighted);
      if (estimate_index == 5'd0) primed <= 1'b1;
    end

  // Scale to 12 bits, round and clamp, once a conversion
  // The scaling sees the sum only while scaling is high, in clocks 47 and 48 of the last sample.
  logic [AccumulatorBits+ScaleBits-1:0] scaled, rounded;
  assign scaled  = (AccumulatorBits+ScaleBits)'(accumulator & {AccumulatorBits{scaling}}) *
                   (AccumulatorBits+ScaleBits)'(ScaleMultiplier) +
                   ((AccumulatorBits+ScaleBits)'(1) << (ScaleShift - 1));
  assign rounded = scaled >> ScaleShift;

  // Load the code once a conversion, where valid rises
  // The phases' clock has an edge wherever valid rises or falls.
  logic code_clock;

  maazo_clock_gate code_gate (.rst_n, .clock(phase_clock), .enable(load), .gated_clock(code_clock));

  always_ff @(posedge code_clock or negedge rst_n)
    if (!rst_n)                                code <= '0;
    else if (rounded < CodeOffset)             code <= 12'd0;
    else if (rounded > CodeOffset + 4095)      code <= 12'd4095;
    else                                       code <= 12'(rounded - CodeOffset);

endmodule


// Gate a clock with the kit's latch-based cell, or its behaviour in simulation
module maazo_clock_gate #(
  parameter bit OpenInReset = 1'b1
) (
  input  logic rst_n,
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  // Open the gate in reset, so that registers see edges there as they did ungated; a reset
  // that starts low has no falling edge in simulation, and only a clock edge applies it.
  // A gate that drives a port stays shut, so that its port cannot pulse as reset ends.
  logic open;
  assign open = enable || (OpenInReset && !rst_n);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clock), .GATE(open), .GCLK(gated_clock));
`else
  logic open_held;

  // Hold the enable while the clock is high
  always_latch
    if (!clock) open_held <= open;

  assign gated_clock = clock & open_held;
`endif

endmodule
