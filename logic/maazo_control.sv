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

  localparam int Clocks = 50;
  localparam int FineStart = 11;
  localparam int FineLength = 9;
  localparam int FineCount = 4;
  localparam int FineEnd = FineStart + FineLength * FineCount;

  // Name a fine step, or none
  function automatic logic [3:0] fine_step_of(input logic [5:0] index);
    fine_step_of = 4'd15;
    for (int i = 0; i < FineCount; i++)
      if (index >= FineStart + FineLength * i && index < FineStart + FineLength * (i + 1))
        fine_step_of = 4'(index - (FineStart + FineLength * i));
  endfunction

  // Count clocks and samples
  logic [5:0] clock_index;
  logic [2:0] sample_index;
  logic [5:0] next_index;
  logic       last_sample;

  assign next_index  = (clock_index == Clocks - 1) ? 6'd0 : clock_index + 6'd1;
  assign last_sample = (sample_index == 3'd7);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clock_index <= 6'd48;
    else        clock_index <= next_index;

  logic sample_clock;
  maazo_clock_gate sample_gate (.rst_n, .clock(clk), .enable(clock_index == Clocks - 1),
                                .gated_clock(sample_clock));

  always_ff @(posedge sample_clock or negedge rst_n)
    if (!rst_n) sample_index <= 3'd7;
    else        sample_index <= sample_index + 3'd1;

  // Decode this clock and the next
  logic [3:0] step, next_step;
  logic [1:0] fine_index;
  logic       coarse_decide, fine_decide;

  assign step          = fine_step_of(clock_index);
  assign next_step     = fine_step_of(next_index);
  assign fine_index    = 2'((clock_index - FineStart) / FineLength);
  assign coarse_decide = (clock_index >= 6) && (clock_index <= 10);
  assign fine_decide   = (step <= 4'd5);

  // Decode the whole-clock phases of the next clock
  logic strobe_enable, share1_enable, share2_enable, read_enable;
  logic [5:0] phases, next_phases;

  assign phases      = {top_reset, amplify, fia_reset, zero, clear, share2_enable};
  assign next_phases = {(next_index >= 48) || (next_index <= 4),
                        next_step == 4'd6,
                        !(next_step == 4'd6 || next_step == 4'd7),
                        (next_step == 4'd6 || next_step == 4'd7) || (last_sample && next_index == 47),
                        last_sample && next_index == 47,
                        next_step == 4'd7};

  // Register them on the rising edge, clocked only when one changes
  logic phase_clock;
  maazo_clock_gate phase_gate (.rst_n, .clock(clk), .enable(next_phases != phases),
                               .gated_clock(phase_clock));

  always_ff @(posedge phase_clock or negedge rst_n)
    if (!rst_n) {top_reset, amplify, fia_reset, zero, clear, share2_enable} <= 6'b101110;
    else        {top_reset, amplify, fia_reset, zero, clear, share2_enable} <= next_phases;

  // Enable the half-clock phases as clock gates do
  // These enables and track stay on the free clock, because between them they change in about
  // half the clocks and a gate would cost as much as it saves.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_enable <= 1'b0;
      share1_enable <= 1'b0;
      read_enable   <= 1'b0;
    end else begin
      strobe_enable <= (next_index >= 6 && next_index <= 10) || (next_step <= 4'd5);
      share1_enable <= (next_step == 4'd7);
      read_enable   <= (next_step == 4'd8) || (last_sample && next_index == 48);
    end

  assign strobe = clk & strobe_enable;
  assign share1 = clk & share1_enable;
  assign share2 = ~clk & share2_enable;
  assign read   = clk & read_enable;

  // Track from the falling edge of clock 48 to that of clock 5
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) track <= 1'b1;
    else        track <= (clock_index >= 48) || (clock_index <= 4);

  // Clock the falling-edge registers through gates on the inverted clock
  logic clock_n, coarse_clock, fine_clock;

  assign clock_n = ~clk;

  maazo_clock_gate coarse_gate (.rst_n, .clock(clock_n), .enable(coarse_decide || clock_index == 47),
                                .gated_clock(coarse_clock));
  maazo_clock_gate fine_gate (.rst_n, .clock(clock_n), .enable(fine_decide || step == 4'd7),
                              .gated_clock(fine_clock));

  // Search the coarse section, back to vcm before track
  always_ff @(posedge coarse_clock or negedge rst_n)
    if (!rst_n) begin
      coarse_up   <= '0;
      coarse_down <= '0;
    end else if (coarse_decide) begin
      coarse_up[10 - clock_index]   <= !decision;
      coarse_down[10 - clock_index] <= decision;
    end else begin
      coarse_up   <= '0;
      coarse_down <= '0;
    end

  // Search the fine section, back to vcm once the FIA is done
  always_ff @(posedge fine_clock or negedge rst_n)
    if (!rst_n) begin
      fine_up   <= '0;
      fine_down <= '0;
    end else if (fine_decide) begin
      fine_up[5 - step]   <= !decision;
      fine_down[5 - step] <= decision;
    end else begin
      fine_up   <= '0;
      fine_down <= '0;
    end

  // Accumulate the weighted estimates
  // Each estimate is added on the rising edge that ends the clock after its last fine decision,
  // once that decision is held in fine_up. The decision then reaches only the bit registers before
  // the falling edge, and the sum and the scaling each have a whole clock.
  logic [4:0]                 estimate_index;
  logic [9:0]                 estimate;
  logic [AccumulatorBits-1:0] accumulator;
  logic                       primed, accumulator_clock;

  maazo_clock_gate accumulator_gate (.rst_n, .clock(clk), .enable(step == 4'd6),
                                     .gated_clock(accumulator_clock));

  assign estimate_index = {sample_index, fine_index};
  assign estimate       = {1'b0, coarse_up, 4'b0} + {4'b0, fine_up};

  always_ff @(posedge accumulator_clock or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      primed      <= 1'b0;
    end else begin
      accumulator <= (estimate_index == 5'd0 ? '0 : accumulator) +
                     AccumulatorBits'(estimate) * AccumulatorBits'(weight(estimate_index));
      if (estimate_index == 5'd0) primed <= 1'b1;
    end

  // Scale to 12 bits, round and clamp
  logic [AccumulatorBits+ScaleBits-1:0] scaled;
  assign scaled = (AccumulatorBits+ScaleBits)'(accumulator) * (AccumulatorBits+ScaleBits)'(ScaleMultiplier)
                  + ((AccumulatorBits+ScaleBits)'(1) << (ScaleShift - 1));

  logic [AccumulatorBits+ScaleBits-1:0] rounded;
  assign rounded = scaled >> ScaleShift;

  // Load the code once a conversion
  logic load, code_clock;

  assign load = last_sample && clock_index == 48 && primed;
  maazo_clock_gate code_gate (.rst_n, .clock(clk), .enable(load || valid), .gated_clock(code_clock));

  always_ff @(posedge code_clock or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= load;
      if (load) begin
        if (rounded < CodeOffset)             code <= 12'd0;
        else if (rounded > CodeOffset + 4095) code <= 12'd4095;
        else                                  code <= 12'(rounded - CodeOffset);
      end
    end

endmodule


// Gate a clock with the kit's latch-based cell, or its behaviour in simulation
module maazo_clock_gate (
  input  logic rst_n,
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  // Open the gate in reset, so that registers see edges there as they did ungated; a reset
  // that starts low has no falling edge in simulation, and only a clock edge applies it.
  logic open;
  assign open = enable || !rst_n;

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
