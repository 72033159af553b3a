// Scalar-port wrapper of the cell-level duivi_seq for ngspice's d_cosim.

`timescale 1ns/10ps

// d_cosim maps its input vector onto the input ports and its output vector
// onto the output ports, each in declaration order, so the order here is the
// order of the bridges in duivi_seq_cosim.sp.
module duivi_seq_cosim (
  input  CLK,
  input  EN,
  input  RANGE,
  input  HOLD0,
  input  HOLD1,
  input  HOLD2,
  input  HOLD3,
  output ENA,
  output ENA_B,
  output RNG,
  output RNG_B,
  output PRE,
  output READY
);

  duivi_seq seq (
    .CLK   (CLK),
    .EN    (EN),
    .RANGE (RANGE),
    .HOLD  ({HOLD3, HOLD2, HOLD1, HOLD0}),
    .ENA   (ENA),
    .ENA_B (ENA_B),
    .RNG   (RNG),
    .RNG_B (RNG_B),
    .PRE   (PRE),
    .READY (READY)
  );

endmodule
