// Wake, range and READY sequencer of the duivi converter.

module duivi_seq_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  assign gated_clock = clock & enable;

endmodule

module duivi_seq (
  input  logic       CLK,
  input  logic       EN,
  input  logic       RANGE,
  input  logic [3:0] HOLD,
  output logic       ENA,
  output logic       ENA_B,
  output logic       RNG,
  output logic       RNG_B,
  output logic       PRE,
  output logic       READY
);

  logic       gated_clock;
  logic [1:0] enable_sync;
  logic [1:0] range_sync;
  logic       range_latch;
  logic       owned;          // synchroniser drives RNG
  logic [3:0] count;
  logic       done;

  logic       released;
  logic       latch_open;
  logic [3:0] last_count;
  logic       take_over;
  logic       range_next;
  logic       range_event;

  // CLOCK GATE
  // The flops see CLK only through this one AND cell, which the flow keeps as
  // its own module. A flop held in reset still burns clock power.
  duivi_seq_clock_gate clock_gate (
    .clock      (CLK),
    .enable     (EN),
    .gated_clock(gated_clock)
  );

  // RANGE LATCH
  // The latch stays open until the synchronised release, so an EN and RANGE
  // write that lands in one step still wakes the core in the new range.
  assign released   = enable_sync[1];
  assign latch_open = ~(EN & released);

  always_latch
    if (latch_open) range_latch <= RANGE;

  // HOLD COUNT
  always_comb
    if (HOLD == 4'd0)
      last_count = 4'd15;
    else if (HOLD < 4'd10)
      last_count = 4'd9;
    else
      last_count = HOLD - 4'd1;

  // RANGE EVENTS
  // The synchroniser takes over RNG at the second enabled edge after release,
  // when both stages hold samples taken after the latch closed. A mismatch at
  // that hand-over counts as a range change.
  assign take_over   = released & (owned | (count == 4'd1));
  assign range_next  = take_over ? range_sync[0] : range_latch;
  assign range_event = take_over & (range_next != RNG);

  // SEQUENCE
  always_ff @(posedge gated_clock or negedge EN)
    if (!EN) begin
      enable_sync <= 2'b00;
      range_sync  <= 2'b00;
      owned       <= 1'b0;
      count       <= 4'd0;
      done        <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};

      if (released) begin
        range_sync <= {range_sync[0], RANGE};
        owned      <= take_over;

        if (range_event) begin
          count <= 4'd0;
          done  <= 1'b0;
        end else if (!done) begin
          if (count == last_count)
            done <= 1'b1;
          else
            count <= count + 4'd1;
        end
      end
    end

  // OUTPUTS
  // Every output is gated by EN so that it is known in power-down even when
  // the flops came up unknown and saw no reset edge.
  assign ENA   = EN;
  assign ENA_B = ~EN;
  assign RNG   = (EN & owned) ? range_sync[1] : range_latch;
  assign RNG_B = ~RNG;
  assign PRE   = EN & ~released;
  assign READY = EN & done & (RANGE == RNG);

endmodule
