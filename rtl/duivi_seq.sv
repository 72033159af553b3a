// Wake, range and READY sequencer of the duivi converter.

// Core on the switched supply VSEQ. Only this module is synthesised.
module duivi_seq_core (
  input  logic       CLK,      // gated clock
  input  logic       RESET_B,  // EN_OK
  input  logic       RANGE,
  input  logic [3:0] HOLD,
  output logic       RNG,
  output logic       PRE,
  output logic       READY
);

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

  // RANGE LATCH
  // The latch stays open until the synchronised release, so an EN and RANGE
  // write that lands in one step still wakes the core in the new range.
  assign released   = enable_sync[1];
  assign latch_open = ~released;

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
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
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
  assign RNG   = owned ? range_sync[1] : range_latch;
  assign PRE   = ~released;
  assign READY = done & (RANGE == RNG);

endmodule

// Always-on level on VDD around the core. Its transistor view is
// spice/duivi_seq.sp and its cell view for d_cosim is cosim/duivi_seq.v.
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

  logic power_good;
  logic enable_ok;
  logic gated_clock;
  logic core_rng;
  logic core_pre;
  logic core_ready;

  // POWER GOOD
  // The detector on VSEQ is analog and exists only in the transistor view.
  // Here VSEQ is taken to be up as soon as EN is high.
  assign power_good = 1'b1;
  assign enable_ok  = EN & power_good;

  // CLOCK GATE
  // The flops see CLK only through this one gate. A flop held in reset still
  // burns clock power.
  assign gated_clock = CLK & enable_ok;

  duivi_seq_core core (
    .CLK    (gated_clock),
    .RESET_B(enable_ok),
    .RANGE  (RANGE),
    .HOLD   (HOLD),
    .RNG    (core_rng),
    .PRE    (core_pre),
    .READY  (core_ready)
  );

  // OUTPUT ISOLATION
  // Every output is known while the core is off or still in reset. RNG
  // follows the pin through power-down, as the core's open latch does.
  assign ENA   = EN;
  assign ENA_B = ~EN;
  assign RNG   = enable_ok ? core_rng : RANGE;
  assign RNG_B = ~RNG;
  assign PRE   = enable_ok & core_pre;
  assign READY = enable_ok & core_ready;

endmodule
