`timescale 1ns / 1ps

module duivi_seq_tb;

  logic       CLK = 1'b0;
  logic       EN = 1'b1;
  logic       RANGE = 1'b0;
  logic [3:0] HOLD = 4'd0;
  logic       ENA, ENA_B, RNG, RNG_B, PRE, READY;

  int failures = 0;
  int relation_errors = 0;
  int gated_edges_off = 0;
  int gated_edges_on = 0;
  int rng_edges = 0;
  realtime pre_fall = 0.0;
  realtime ready_rise = 0.0;

  duivi_seq dut (.*);

  // CLOCK
  // 1 MHz, rising edges at 500 ns + k us
  always #500 CLK = ~CLK;

  // MONITORS
  always @(dut.gated_clock)
    if (EN) gated_edges_on++;
    else gated_edges_off++;

  always @(RNG) rng_edges++;
  always @(negedge PRE) pre_fall = $realtime;
  always @(posedge READY) ready_rise = $realtime;

  always @(CLK) begin
    #2;
    if (ENA !== EN || ENA_B !== !EN || RNG_B !== !RNG) relation_errors++;
    if (!EN && (PRE !== 1'b0 || READY !== 1'b0 || RNG !== RANGE)) relation_errors++;
  end

  // HELPERS
  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endfunction

  function automatic int hold_cycles(input logic [3:0] hold);
    if (hold == 4'd0) return 16;
    if (hold < 4'd10) return 10;
    return int'(hold);
  endfunction

  task automatic low_phase(input int offset);
    @(negedge CLK);
    #(offset);
  endtask

  task automatic power_down(input int cycles);
    low_phase(200);
    EN = 1'b0;
    repeat (cycles) @(posedge CLK);
  endtask

  // Watches the rising CLK edges after a wake or a RANGE change and returns
  // the edge numbers at which PRE fell, RNG moved and READY rose (0 if never).
  task automatic watch(input int edges, output int pre_edge, output int rng_edge,
                       output int last_rng_edge, output int ready_edge, output int ready_drops);
    int rng_start;
    pre_edge = 0;
    rng_edge = 0;
    last_rng_edge = 0;
    ready_edge = 0;
    ready_drops = 0;
    rng_start = rng_edges;
    for (int edge_number = 1; edge_number <= edges; edge_number++) begin
      @(posedge CLK);
      #1;
      if (pre_edge == 0 && PRE === 1'b0) pre_edge = edge_number;
      if (rng_edges != rng_start) begin
        if (rng_edge == 0) rng_edge = edge_number;
        last_rng_edge = edge_number;
        rng_start = rng_edges;
      end
      if (ready_edge == 0 && READY === 1'b1) ready_edge = edge_number;
      else if (ready_edge != 0 && READY !== 1'b1) ready_drops++;
    end
  endtask

  task automatic wake_and_check(input logic [3:0] hold);
    int cycles, pre_edge, rng_edge, last_rng_edge, ready_edge, drops;
    realtime wake_time;
    HOLD = hold;
    cycles = hold_cycles(hold);
    power_down(3);
    low_phase(200);
    EN = 1'b1;
    wake_time = $realtime;
    #1;
    check(PRE === 1'b1 && READY === 1'b0, $sformatf("HOLD=%0d: PRE high, READY low at wake", hold));

    watch(cycles + 5, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);

    check(pre_edge == 2, $sformatf("HOLD=%0d: PRE falls at edge %0d, expected 2", hold, pre_edge));
    check(pre_fall - wake_time >= 1000.0 && pre_fall - wake_time <= 2000.0,
          $sformatf("HOLD=%0d: PRE width %0.0f ns", hold, pre_fall - wake_time));
    check(ready_edge == 2 + cycles,
          $sformatf("HOLD=%0d: READY at edge %0d, expected %0d", hold, ready_edge, 2 + cycles));
    check(ready_rise - wake_time >= 11000.0,
          $sformatf("HOLD=%0d: READY %0.0f ns after EN", hold, ready_rise - wake_time));
    check(drops == 0 && rng_edge == 0, $sformatf("HOLD=%0d: READY steady and RNG quiet", hold));
  endtask

  // Changes RANGE in the low phase of CLK and checks READY, RNG and the count.
  task automatic range_step(input logic level);
    int cycles, pre_edge, rng_edge, last_rng_edge, ready_edge, drops;
    cycles = hold_cycles(HOLD);
    low_phase(250);
    RANGE = level;
    #0.1;
    check(READY === 1'b0, $sformatf("RANGE->%0b: READY falls at the pin edge", level));
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(rng_edge inside {2, 3} && rng_edge == last_rng_edge && RNG === level,
          $sformatf("RANGE->%0b: RNG moved once at edge %0d", level, rng_edge));
    check(ready_edge == rng_edge + cycles && drops == 0,
          $sformatf("RANGE->%0b: READY at edge %0d, expected %0d", level, ready_edge, rng_edge + cycles));
  endtask

  // STIMULUS
  initial begin
    int cycles, pre_edge, rng_edge, last_rng_edge, ready_edge, drops, rng_before;

    // Initial reset edge with CLK low
    #100 EN = 1'b0;
    repeat (3) @(posedge CLK);

    // READY and PRE timing
    wake_and_check(4'd0);
    wake_and_check(4'd3);
    wake_and_check(4'd10);
    wake_and_check(4'd15);

    // RNG follows the pin in power-down
    HOLD = 4'd3;
    cycles = hold_cycles(HOLD);
    power_down(2);
    RANGE = 1'b1;
    #1 check(RNG === 1'b1, "power-down: RNG follows RANGE high");
    #300 RANGE = 1'b0;
    #1 check(RNG === 1'b0, "power-down: RNG follows RANGE low");
    #300 RANGE = 1'b1;
    repeat (3) @(posedge CLK);

    // Wake with RANGE held high through power-down
    low_phase(200);
    rng_before = rng_edges;
    EN = 1'b1;
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(RNG === 1'b1 && rng_edges == rng_before, "RANGE high through power-down: no RNG edge after wake");
    check(ready_edge == 2 + cycles, $sformatf("RANGE high wake: READY at edge %0d", ready_edge));

    // EN and RANGE rise together
    power_down(2);
    RANGE = 1'b0;
    repeat (2) @(posedge CLK);
    low_phase(200);
    rng_before = rng_edges;
    EN = 1'b1;
    RANGE = 1'b1;
    #1 check(RNG === 1'b1, "EN with RANGE: RNG narrow at wake");
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(RNG === 1'b1 && rng_edges == rng_before + 1, "EN with RANGE: RNG never switches back");
    check(ready_edge == 2 + cycles, $sformatf("EN with RANGE: READY at edge %0d", ready_edge));

    // RANGE one cycle after EN, before the release
    power_down(2);
    RANGE = 1'b0;
    repeat (2) @(posedge CLK);
    low_phase(200);
    EN = 1'b1;
    @(posedge CLK);
    low_phase(200);
    rng_before = rng_edges;
    RANGE = 1'b1;
    #1 check(RNG === 1'b1, "RANGE before release: RNG follows at once");
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(rng_edges == rng_before + 1, "RANGE before release: no later RNG edge");
    check(ready_edge == 1 + cycles, $sformatf("RANGE before release: READY at edge %0d", ready_edge));

    // RANGE after the release, before the synchroniser takes over
    power_down(2);
    RANGE = 1'b0;
    repeat (2) @(posedge CLK);
    low_phase(200);
    EN = 1'b1;
    repeat (2) @(posedge CLK);
    low_phase(200);
    rng_before = rng_edges;
    RANGE = 1'b1;
    #1 check(RNG === 1'b0 && READY === 1'b0, "RANGE after release: latch holds, READY low");
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(rng_edge == 2 && rng_edges == rng_before + 1 && RNG === 1'b1,
          $sformatf("RANGE after release: RNG at hand-over edge %0d", rng_edge));
    check(ready_edge == rng_edge + cycles, $sformatf("RANGE after release: READY at edge %0d", ready_edge));

    // RANGE changes while enabled
    HOLD = 4'd0;
    range_step(1'b0);
    range_step(1'b1);
    HOLD = 4'd12;
    range_step(1'b0);
    range_step(1'b1);

    // RANGE glitch between two edges
    cycles = hold_cycles(HOLD);
    rng_before = rng_edges;
    low_phase(100);
    RANGE = 1'b0;
    #1 check(READY === 1'b0, "short glitch: READY falls with the pin");
    #300 RANGE = 1'b1;
    #1 check(READY === 1'b1, "short glitch: READY returns with the pin");
    watch(cycles + 2, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(rng_edges == rng_before && ready_edge == 1 && drops == 0, "short glitch: no RNG edge, no restart");

    // RANGE glitch across an edge
    @(posedge CLK);
    #800 RANGE = 1'b0;
    #400 RANGE = 1'b1;
    watch(cycles + 6, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(rng_edge == 1 && last_rng_edge == 2 && RNG === 1'b1,
          $sformatf("edge glitch: RNG pulse at edges %0d to %0d", rng_edge, last_rng_edge));
    check(ready_edge == last_rng_edge + cycles, $sformatf("edge glitch: READY at edge %0d", ready_edge));

    // EN low in the middle of the count
    HOLD = 4'd0;
    cycles = hold_cycles(HOLD);
    power_down(2);
    low_phase(200);
    EN = 1'b1;
    repeat (8) @(posedge CLK);
    low_phase(200);
    EN = 1'b0;
    #1;
    check(READY === 1'b0 && PRE === 1'b0 && ENA === 1'b0 && ENA_B === 1'b1 && RNG === RANGE,
          "EN low mid-count: outputs at power-down values");
    check(dut.core.count == 4'd0 && dut.core.done == 1'b0 && dut.core.enable_sync == 2'b00 && dut.core.owned == 1'b0,
          "EN low mid-count: flops reset");
    repeat (2) @(posedge CLK);
    low_phase(200);
    EN = 1'b1;
    watch(cycles + 4, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(ready_edge == 2 + cycles, $sformatf("EN low mid-count: fresh count, READY at edge %0d", ready_edge));

    // Runt first pulse, EN rising while CLK is high
    power_down(2);
    @(posedge CLK);
    #200;
    rng_before = rng_edges;
    EN = 1'b1;
    watch(cycles + 4, pre_edge, rng_edge, last_rng_edge, ready_edge, drops);
    check(pre_edge inside {1, 2} && ready_edge == pre_edge + cycles && rng_edges == rng_before,
          $sformatf("runt edge: PRE at edge %0d, READY at edge %0d", pre_edge, ready_edge));

    // Clock gate and output relations over the whole run
    power_down(4);
    check(gated_edges_off == 0, $sformatf("gated clock moved %0d times with EN low", gated_edges_off));
    check(gated_edges_on > 100, "gated clock runs with EN high");
    check(relation_errors == 0, $sformatf("%0d output relation errors", relation_errors));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
