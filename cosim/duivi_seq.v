// Always-on level of the sequencer in kit cells, the cell view of spice/duivi_seq.sp for d_cosim.

`timescale 1ns/10ps

// The header, CSEQ and the power-good detector are analog and are left out.
// VSEQ counts as up, so POK_B is tied low and EN_OK follows EN.
module duivi_seq (
  input        CLK,
  input        EN,
  input        RANGE,
  input  [3:0] HOLD,
  output       ENA,
  output       ENA_B,
  output       RNG,
  output       RNG_B,
  output       PRE,
  output       READY
);

  wire pok_b;
  wire en_ok;
  wire en_ok_b;
  wire gated_clock;
  wire core_rng;
  wire core_pre;
  wire core_ready;

  // POWER GOOD
  sg13g2_tielo pok (.L_LO(pok_b));

  // ALWAYS-ON CELLS
  sg13g2_buf_1   ena      (.X(ENA), .A(EN));
  sg13g2_inv_1   ena_b    (.Y(ENA_B), .A(EN));
  sg13g2_nor2_1  enable   (.Y(en_ok), .A(ENA_B), .B(pok_b));
  sg13g2_inv_1   enable_b (.Y(en_ok_b), .A(en_ok));
  sg13g2_and2_1  gclk     (.X(gated_clock), .A(CLK), .B(en_ok));
  sg13g2_and2_1  pre      (.X(PRE), .A(en_ok), .B(core_pre));
  sg13g2_and2_1  ready    (.X(READY), .A(en_ok), .B(core_ready));
  sg13g2_a22oi_1 rng_b    (.Y(RNG_B), .A1(en_ok), .A2(core_rng), .B1(en_ok_b), .B2(RANGE));
  sg13g2_inv_1   rng      (.Y(RNG), .A(RNG_B));

  // CORE
  duivi_seq_core core (
    .CLK      (gated_clock),
    .RESET_B  (en_ok),
    .RANGE    (RANGE),
    .\HOLD[0] (HOLD[0]),
    .\HOLD[1] (HOLD[1]),
    .\HOLD[2] (HOLD[2]),
    .\HOLD[3] (HOLD[3]),
    .RNG      (core_rng),
    .PRE      (core_pre),
    .READY    (core_ready)
  );

endmodule
