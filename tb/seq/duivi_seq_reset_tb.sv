`timescale 1ns / 1ps

module duivi_seq_reset_tb;

  logic       CLK = 1'b0;
  logic       RANGE = 1'b1;
  logic [3:0] HOLD = 4'd0;
  logic       cold_en = 1'b0;  // low from time zero, so no reset edge
  logic       warm_en;         // unknown, then low

  logic [5:0] cold_outputs, warm_outputs;
  int unknowns = 0;
  int samples = 0;

  duivi_seq cold (
    .CLK(CLK), .EN(cold_en), .RANGE(RANGE), .HOLD(HOLD),
    .ENA(cold_outputs[0]), .ENA_B(cold_outputs[1]), .RNG(cold_outputs[2]),
    .RNG_B(cold_outputs[3]), .PRE(cold_outputs[4]), .READY(cold_outputs[5])
  );

  duivi_seq warm (
    .CLK(CLK), .EN(warm_en), .RANGE(RANGE), .HOLD(HOLD),
    .ENA(warm_outputs[0]), .ENA_B(warm_outputs[1]), .RNG(warm_outputs[2]),
    .RNG_B(warm_outputs[3]), .PRE(warm_outputs[4]), .READY(warm_outputs[5])
  );

  always #500 CLK = ~CLK;

  task automatic sample(input logic [5:0] outputs);
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(outputs[bit_index])) unknowns++;
  endtask

  initial begin
    #1 warm_en = 1'b0;

    // The cold instance must really start unknown, or the test proves nothing
    #10;
    if (!$isunknown({cold.core.enable_sync, cold.core.range_sync, cold.core.owned, cold.core.count, cold.core.done}))
      $fatal(1, "cold instance flops are not unknown at start");

    // Power-down with CLK running and RANGE moving
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(posedge CLK);
      #2;
      sample(cold_outputs);
      sample(warm_outputs);
      if (cycle == 3) RANGE = 1'b0;
      if (cycle == 5) RANGE = 1'b1;
      #300;
      sample(cold_outputs);
    end

    // Wake the instance that saw EN fall
    @(negedge CLK);
    #200 warm_en = 1'b1;
    for (int cycle = 0; cycle < 24; cycle++) begin
      @(posedge CLK);
      #2 sample(warm_outputs);
      if (cycle == 6) RANGE = 1'b0;
      #600 sample(warm_outputs);
    end

    // Back to power-down
    warm_en = 1'b0;
    #2 sample(warm_outputs);
    repeat (3) @(posedge CLK);
    #2 sample(warm_outputs);
    sample(cold_outputs);

    if (samples < 50) $fatal(1, "only %0d samples taken", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
