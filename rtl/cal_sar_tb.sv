`timescale 1ns / 1ps
// Self-checking bench of cal_sar against a behavioural sense node, DAC and comparator.
module cal_sar_tb;
  localparam real LSB_NA = 23.4;
  localparam real SENSE_PF = 2.0;
  localparam real VRST_V = 0.6;
  localparam real VDD_V = 1.2;
  localparam int CAL_CYCLES = 330;
  localparam int RESET_CYCLES = 4;
  localparam int RELEASE_CYCLES = 32;
  localparam int BITS = 8;
  localparam int WAIT_LIMIT = 1000;
  localparam int HOLD_CYCLES = 40;

  logic clk = 1'b0;
  logic rst = 1'b0;
  logic cmp = 1'b0;
  logic cal, res, stb, half, done;
  logic [7:0] code;

  cal_sar dut (.*);

  always #50 clk = ~clk;

  integer failures = 0;
  integer checks = 0;
  integer seed = 20261224;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // Analog model
  // The DAC sinks 128.5 LSB and sources one LSB per code step, plus the half unit while HALF is
  // low, so the trial current is half an LSB below the held one.
  real offset_na = 0.0;
  real sense_v = VRST_V;
  real current_na = 0.0;
  realtime updated = 0.0;
  bit integrating = 1'b0;

  function automatic real dac_na();
    real total = -128.5 * LSB_NA;
    for (int i = 0; i < BITS; i++) if (code[i] === 1'b1) total += (2.0 ** i) * LSB_NA;
    if (half !== 1'b1) total += LSB_NA / 2.0;
    return total;
  endfunction

  function automatic real clip(input real volts);
    return volts < 0.0 ? 0.0 : (volts > VDD_V ? VDD_V : volts);
  endfunction

  // integrates the current of the interval just ended, then takes the new one
  task automatic advance();
    if (integrating) sense_v = clip(sense_v + current_na * ($realtime - updated) / SENSE_PF * 1.0e-6);
    updated = $realtime;
    integrating = (cal === 1'b1) && (res === 1'b0);
    current_na = offset_na + dac_na();
    if (!integrating) sense_v = VRST_V;
  endtask

  always @(code, half, res, cal) advance();

  always @(posedge stb) begin
    advance();
    cmp <= (sense_v > VRST_V);
  end

  // Sequence monitor
  // Each strobe must follow a reset window of RESET_CYCLES and a release of RELEASE_CYCLES.
  integer strobes = 0;
  integer release_run = 0;
  integer reset_run = 0;

  always @(posedge clk) begin
    #1;
    if (rst || cal !== 1'b1) begin
      release_run = 0;
      reset_run = 0;
    end else if (stb === 1'b1) begin
      strobes++;
      check(reset_run == RESET_CYCLES,
            $sformatf("strobe %0d after a reset of %0d cycles, expected %0d", strobes, reset_run, RESET_CYCLES));
      check(release_run == RELEASE_CYCLES,
            $sformatf("strobe %0d after a release of %0d cycles, expected %0d", strobes, release_run, RELEASE_CYCLES));
      check(half === 1'b1, $sformatf("HALF low at strobe %0d", strobes));
      release_run = 0;
      reset_run = 0;
    end else if (res === 1'b1) begin
      if (release_run != 0) reset_run = 0;
      reset_run++;
      release_run = 0;
    end else begin
      release_run++;
    end
  end

  // Expected trim
  function automatic int expected_code(input real offset);
    real ideal = $floor(128.0 - offset / LSB_NA + 0.5);
    if (ideal < 0.0) return 0;
    if (ideal > 255.0) return 255;
    return int'(ideal);
  endfunction

  function automatic bit in_range(input real offset);
    real ideal = $floor(128.0 - offset / LSB_NA + 0.5);
    return ideal >= 0.0 && ideal <= 255.0;
  endfunction

  task automatic check_reset_state(input string when);
    check(done === 1'b0 && cal === 1'b0 && res === 1'b1 && stb === 1'b0 && half === 1'b0 && code === 8'd128,
          $sformatf("%s: outputs cal %b res %b stb %b half %b done %b code %0d, expected reset state",
                    when, cal, res, stb, half, done, code));
  endtask

  // Reset is asserted between clock edges and checked before the next edge, then held for
  // a few edges.
  task automatic assert_reset(input string when);
    @(posedge clk);
    #30 rst = 1'b1;
    #1 check_reset_state({when, ", at assertion"});
    repeat (3) @(posedge clk);
    #1 check_reset_state({when, ", held"});
  endtask

  // Counts rising edges up to the one that raises DONE, as the cal bench counts them
  task automatic count_to_done(output int cycles);
    cycles = 0;
    while (cycles < WAIT_LIMIT) begin
      @(posedge clk);
      cycles++;
      #1;
      if (done === 1'b1) break;
    end
  endtask

  // Releases reset 20 ns after a falling edge
  task automatic release_reset(output int cycles);
    @(negedge clk);
    #20 rst = 1'b0;
    count_to_done(cycles);
  endtask

  task automatic set_offset(input real offset);
    offset_na = offset;
    advance();
  endtask

  task automatic judge_trim(input real offset, input int cycles, input int strobes_seen);
    string label = $sformatf("offset %.3f nA", offset);
    real residue = offset + dac_na();
    int expected = expected_code(offset);

    check(cycles == CAL_CYCLES, $sformatf("%s: DONE after %0d cycles, expected %0d", label, cycles, CAL_CYCLES));
    check(strobes_seen == BITS, $sformatf("%s: %0d strobes, expected %0d", label, strobes_seen, BITS));
    check(code === 8'(expected), $sformatf("%s: code %0d, expected %0d", label, code, expected));
    if (in_range(offset))
      check(residue >= -LSB_NA / 2.0 && residue <= LSB_NA / 2.0, $sformatf("%s: residue %.3f nA", label, residue));
    else
      check((residue > 0.0) == (offset > 0.0), $sformatf("%s: saturated residue %.3f nA of the wrong sign", label, residue));
    check(cal === 1'b0 && res === 1'b1 && stb === 1'b0 && half === 1'b0,
          $sformatf("%s: after DONE cal %b res %b stb %b half %b", label, cal, res, stb, half));
  endtask

  // one calibration from a held reset, judged at DONE
  task automatic calibrate(input real offset);
    int cycles;
    int first;
    set_offset(offset);
    first = strobes;
    release_reset(cycles);
    judge_trim(offset, cycles, strobes - first);
  endtask

  // The comparator is toggled on every edge while the code is held.
  task automatic hold(input real offset);
    logic [7:0] held = code;
    int moved_after = 0;
    for (int i = 1; i <= HOLD_CYCLES && moved_after == 0; i++) begin
      @(negedge clk) cmp = ~cmp;
      @(posedge clk) #1;
      if (code !== held || done !== 1'b1) moved_after = i;
    end
    check(moved_after == 0, $sformatf("offset %.3f nA: held code %0d moved to %0d (DONE %b) after %0d cycles",
                                      offset, held, code, done, moved_after));
  endtask

  // Calibration that is cut short by reset after a given number of cycles, or at a strobe.
  task automatic interrupt(input real offset, input int after_cycles, input int at_strobe);
    int first = strobes;
    set_offset(offset);
    @(negedge clk);
    #20 rst = 1'b0;
    if (at_strobe > 0) begin
      for (int i = 0; i < WAIT_LIMIT && strobes - first < at_strobe; i++) @(posedge clk) #2;
      check(stb === 1'b1, $sformatf("no strobe %0d before the interrupting reset", at_strobe));
      #28 rst = 1'b1;
      #1 check_reset_state($sformatf("reset during strobe %0d", at_strobe));
      repeat (3) @(posedge clk);
      #1 check_reset_state($sformatf("reset during strobe %0d, held", at_strobe));
    end else begin
      repeat (after_cycles - 1) @(posedge clk);
      assert_reset($sformatf("reset after %0d cycles of calibration", after_cycles));
    end
  endtask

  real offsets[$];
  // offset before the interrupt, clock cycles or strobe after which it comes, offset after it
  real interrupt_offsets[9] = '{1500.0, -1500.0, 2222.0, -900.0, -2900.0, 45.0, 1234.5, -1234.5, 600.0};
  int interrupt_cycles[9] = '{1, 3, 20, 66, 150, 329, 0, 0, 0};
  int interrupt_strobes[9] = '{0, 0, 0, 0, 0, 0, 1, 5, 8};
  real after_offsets[9] = '{-700.0, 700.0, -2222.0, 333.3, 2900.0, -45.0, -1234.5, 1234.5, -600.0};
  int cycles;
  int first;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset state before any clock edge
    #5 rst = 1'b1;
    #15 check_reset_state("reset from the start, before the first clock edge");
    repeat (3) @(posedge clk);
    #1 check_reset_state("reset from the start, held");

    // Both ends of every code's step, and both residue extremes
    for (int c = 0; c < 256; c++) begin
      offsets.push_back((128 - c) * LSB_NA + (LSB_NA / 2.0 - 0.01));
      offsets.push_back((128 - c) * LSB_NA - (LSB_NA / 2.0 - 0.01));
    end
    offsets.push_back(0.0);

    // Beyond both ends of the trim range, where the code saturates
    offsets.push_back(128.5 * LSB_NA + 0.01);
    offsets.push_back(-127.5 * LSB_NA - 0.01);
    offsets.push_back(3100.0);
    offsets.push_back(-3100.0);
    offsets.push_back(4000.0);
    offsets.push_back(-4000.0);
    offsets.push_back(10000.0);
    offsets.push_back(-10000.0);

    // Fixed-seed offsets across and beyond the range
    for (int i = 0; i < 64; i++) offsets.push_back(($itor($random(seed) % 400000)) / 100.0);

    foreach (offsets[i]) begin
      calibrate(offsets[i]);
      assert_reset($sformatf("offset %.3f nA, reset while DONE is high", offsets[i]));
    end

    // Residue extremes, with the held code checked against a toggling comparator
    calibrate(LSB_NA / 2.0 - 0.01);
    check(offset_na + dac_na() > LSB_NA / 2.0 - 0.02, "upper residue extreme not reached");
    hold(offset_na);
    assert_reset("reset while DONE is high after the upper residue extreme");
    calibrate(-LSB_NA / 2.0 + 0.01);
    check(offset_na + dac_na() < -LSB_NA / 2.0 + 0.02, "lower residue extreme not reached");
    hold(offset_na);
    assert_reset("reset while DONE is high after the lower residue extreme");

    // Resets in the middle of calibration, each followed by a full calibration
    foreach (interrupt_offsets[i]) begin
      interrupt(interrupt_offsets[i], interrupt_cycles[i], interrupt_strobes[i]);
      calibrate(after_offsets[i]);
      if (i < $size(interrupt_offsets) - 1) assert_reset("reset while DONE is high");
    end

    // A reset pulse shorter than a clock period, between two edges
    assert_reset("reset while DONE is high");
    set_offset(-1800.0);
    @(negedge clk);
    #20 rst = 1'b0;
    repeat (200) @(posedge clk);
    #10 rst = 1'b1;
    #20 rst = 1'b0;
    first = strobes;
    count_to_done(cycles);
    judge_trim(-1800.0, cycles, strobes - first);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
