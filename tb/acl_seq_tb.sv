// Self-checking bench of the sequencer around the real-number model of the cold load.
`timescale 1ns / 1ps

module acl_seq_tb;

  localparam int COLD_SETTLE = 20;
  localparam int AMB_SETTLE = 10;
  localparam int PRE = 10;
  localparam int DECISIONS = 4;
  localparam real HALF_PERIOD = 10.0;  // 50 MHz
  localparam int TIMEOUT = 1000;       // cycles
  localparam int START_LATENCY = 3;    // two synchroniser flops and the edge detector

  logic clk, rst_n, start, mode, hi, lo;
  logic cold, pre, clk_cmp, busy, pass, fault0, fault1, fault2;
  logic bridge;                       // hi taken from the low comparator

  // Model instances. The second part has its own trim, every other part takes the bench's trim.
  typedef enum int {TYPICAL, SECOND, GAIN_HIGH, GAIN_LOW, AMBIENT_BIASED} part_t;
  localparam int PARTS = 5;
  localparam real NOMINAL_BIAS = 50.0;  // uA

  real ibias_ua, vdd_v, temp_c;
  logic [3:0] trim, second_trim;
  logic [PARTS-1:0] part_hi, part_lo;
  part_t cold_part [DECISIONS];       // the part that makes each decision
  part_t ambient_part [DECISIONS];
  part_t deciding;

  int failures = 0;
  int scenarios = 0;
  int sequence_cycles = -1;           // rising clk edges from start to busy low in the last test

  acl_seq dut (
    .clk, .rst_n, .start, .mode, .hi, .lo,
    .cold, .pre, .clk_cmp, .busy, .pass, .fault0, .fault1, .fault2
  );

  // PARTS
  acl_model #(.PARAMS("tests/cases/acl_model_seq.params")) typical (
    .ibias_ua, .vdd_v, .temp_c, .trim(trim), .cold, .pre, .clk_cmp,
    .te_k(), .gamma_in(), .idd_ma(), .rep_ratio(), .hi(part_hi[TYPICAL]), .lo(part_lo[TYPICAL])
  );

  acl_model #(.PARAMS("tests/cases/acl_model_seq.params")) second (
    .ibias_ua, .vdd_v, .temp_c, .trim(second_trim), .cold, .pre, .clk_cmp,
    .te_k(), .gamma_in(), .idd_ma(), .rep_ratio(), .hi(part_hi[SECOND]), .lo(part_lo[SECOND])
  );

  acl_model #(.PARAMS("tests/cases/acl_model_seq_gain_high.params")) gain_high (
    .ibias_ua, .vdd_v, .temp_c, .trim(trim), .cold, .pre, .clk_cmp,
    .te_k(), .gamma_in(), .idd_ma(), .rep_ratio(), .hi(part_hi[GAIN_HIGH]), .lo(part_lo[GAIN_HIGH])
  );

  acl_model #(.PARAMS("tests/cases/acl_model_seq_gain_low.params")) gain_low (
    .ibias_ua, .vdd_v, .temp_c, .trim(trim), .cold, .pre, .clk_cmp,
    .te_k(), .gamma_in(), .idd_ma(), .rep_ratio(), .hi(part_hi[GAIN_LOW]), .lo(part_lo[GAIN_LOW])
  );

  acl_model #(.PARAMS("tests/cases/acl_model_seq_ambient_biased.params")) ambient_biased (
    .ibias_ua, .vdd_v, .temp_c, .trim(trim), .cold, .pre, .clk_cmp,
    .te_k(), .gamma_in(), .idd_ma(), .rep_ratio(), .hi(part_hi[AMBIENT_BIASED]), .lo(part_lo[AMBIENT_BIASED])
  );

  // CLOCK
  initial clk = 1'b0;
  always #(HALF_PERIOD) clk = ~clk;

  // WINDOW FLAGS
  // The deciding part is chosen on the rising clk_cmp, where every model registers its flags, so a
  // decision's flags stay put until its read edge. The pulse counts are those of the monitor below.
  int cold_pulses, ambient_pulses;

  initial deciding = TYPICAL;

  always @(posedge clk_cmp) begin
    if (cold)
      deciding <= cold_part[(cold_pulses < DECISIONS) ? cold_pulses : DECISIONS - 1];
    else
      deciding <= ambient_part[(ambient_pulses < DECISIONS) ? ambient_pulses : DECISIONS - 1];
  end

  assign lo = part_lo[deciding];
  assign hi = bridge ? part_lo[deciding] : part_hi[deciding];

  // MONITOR
  // Signals are sampled at the falling clock edge, half a period away from every change of the sequencer.
  int cycle = 0;
  int busy_rise, cold_fall, last_pulse_fall;
  int first_cold_pulse, first_ambient_pulse;
  int pulse_width, pre_cycles, pre_rises, restore_cycles, busy_cycles;
  realtime start_time, busy_fall_time;
  logic busy_last, cold_last, clk_cmp_last, pre_last;
  logic pre_while_ambient, pre_after_settle, pre_late, cold_lost, pulse_wide, unknown_seen;
  logic [7:0] outputs;

  task automatic clear_monitor;
    cold_pulses = 0;
    ambient_pulses = 0;
    first_cold_pulse = -1;
    first_ambient_pulse = -1;
    cold_fall = -1;
    last_pulse_fall = -1;
    pulse_width = 0;
    pre_cycles = 0;
    pre_rises = 0;
    restore_cycles = -1;
    busy_cycles = -1;
    start_time = -1.0;
    busy_fall_time = -1.0;
    pre_while_ambient = 1'b0;
    pre_after_settle = 1'b0;
    pre_late = 1'b0;
    cold_lost = 1'b0;
    pulse_wide = 1'b0;
    unknown_seen = 1'b0;
  endtask

  initial begin
    clear_monitor();
    busy_last = 1'b0;
    cold_last = 1'b0;
    clk_cmp_last = 1'b0;
    pre_last = 1'b0;
    busy_rise = -1;
  end

  always @(negedge clk) begin
    cycle++;
    if (rst_n === 1'b1) begin
      // one failure for each stretch between clears of the monitor
      outputs = {cold, pre, clk_cmp, busy, pass, fault2, fault1, fault0};
      if ((^outputs) === 1'bx && !unknown_seen) begin
        unknown_seen = 1'b1;
        failures++;
        $display("FAIL monitor: unknown output, cold pre clk_cmp busy pass fault2 fault1 fault0 = %b", outputs);
      end

      if (busy && !busy_last)
        busy_rise = cycle;
      if (!busy && busy_last) begin
        restore_cycles = cycle - last_pulse_fall;
        busy_cycles = cycle - busy_rise;
        busy_fall_time = $realtime;
      end
      if (busy && !cold && cold_last && cold_fall < 0)
        cold_fall = cycle;

      if (clk_cmp && !clk_cmp_last) begin
        if (cold) begin
          if (first_cold_pulse < 0)
            first_cold_pulse = cycle;
          cold_pulses++;
        end else begin
          if (first_ambient_pulse < 0)
            first_ambient_pulse = cycle;
          ambient_pulses++;
        end
        pulse_width = 0;
      end
      if (clk_cmp) begin
        pulse_width++;
        if (pulse_width > 1)
          pulse_wide = 1'b1;
      end
      if (!clk_cmp && clk_cmp_last)
        last_pulse_fall = cycle;

      // pre may only rise with the cold state, at the start of its settle
      if (pre && !pre_last) begin
        pre_rises++;
        if (!(busy && !busy_last) && !(cold && !cold_last))
          pre_late = 1'b1;
      end
      if (pre) begin
        pre_cycles++;
        if (!cold)
          pre_while_ambient = 1'b1;
        if (busy && first_cold_pulse >= 0 && cold_pulses < DECISIONS)
          pre_after_settle = 1'b1;
      end
      if (busy && cold_fall < 0 && busy_rise >= 0 && !cold)
        cold_lost = 1'b1;
    end
    busy_last = busy;
    cold_last = cold;
    clk_cmp_last = clk_cmp;
    pre_last = pre;
  end

  // CHECKS
  task automatic expect_equal(input string scenario, input string what, input int seen, input int wanted);
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s: %s = %0d, expected %0d", scenario, what, seen, wanted);
    end
  endtask

  task automatic expect_code(input string scenario, input logic wanted_pass, input logic [2:0] wanted_code);
    expect_equal(scenario, "pass", int'(pass), int'(wanted_pass));
    expect_equal(scenario, "fault code", int'({fault2, fault1, fault0}), int'(wanted_code));
    // Reduction XOR instead of $isunknown, which Icarus reports as true for any concatenation.
    if ((^{pass, fault2, fault1, fault0}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown verdict %b %b%b%b", scenario, pass, fault2, fault1, fault0);
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    if (start_time < 0)
      start_time = $realtime;
    wait_cycles(3);
    start = 1'b0;
  endtask

  task automatic wait_idle(input string scenario);
    int waited = 0;
    while (busy !== 1'b0 && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    if (busy !== 1'b0) begin
      failures++;
      $display("FAIL %s: busy still %b after %0d cycles", scenario, busy, TIMEOUT);
    end
  endtask

  task automatic wait_busy(input string scenario);
    int waited = 0;
    while (busy !== 1'b1 && waited < 10) begin
      @(negedge clk);
      waited++;
    end
    if (busy !== 1'b1) begin
      failures++;
      $display("FAIL %s: busy did not rise within 10 cycles of start", scenario);
    end
  endtask

  // set_part PART CODE: that part makes every decision at the nominal bench current.
  task automatic set_part(input part_t part, input int code);
    for (int index = 0; index < DECISIONS; index++) begin
      cold_part[index] = part;
      ambient_part[index] = part;
    end
    trim = code;
    ibias_ua = NOMINAL_BIAS;
  endtask

  // The order of the sequence: settle, four decisions, settle, four decisions, restore.
  task automatic check_sequence(input string scenario, input logic selected_mode);
    int restore, start_to_idle;
    restore = selected_mode ? COLD_SETTLE : AMB_SETTLE;
    start_to_idle = int'((busy_fall_time - start_time) / (2 * HALF_PERIOD));
    sequence_cycles = start_to_idle;
    $display("sequence of %s: busy for %0d clk cycles, busy low %0d clk cycles after start",
             scenario, busy_cycles, start_to_idle);
    // A state's decisions take 2 * DECISIONS - 1 cycles, because the last read edge already selects the next state.
    expect_equal(scenario, "busy cycles", busy_cycles, COLD_SETTLE + AMB_SETTLE + 2 * (2 * DECISIONS - 1) + restore);
    expect_equal(scenario, "cycles from start to busy low", start_to_idle - busy_cycles, START_LATENCY);
    expect_equal(scenario, "cold decisions", cold_pulses, DECISIONS);
    expect_equal(scenario, "ambient decisions", ambient_pulses, DECISIONS);
    expect_equal(scenario, "cold settle cycles", first_cold_pulse - busy_rise, COLD_SETTLE);
    expect_equal(scenario, "ambient settle cycles", first_ambient_pulse - cold_fall, AMB_SETTLE);
    expect_equal(scenario, "restore cycles", restore_cycles, restore);
    expect_equal(scenario, "pre cycles", pre_cycles, selected_mode ? 2 * PRE : PRE);
    expect_equal(scenario, "pre pulses", pre_rises, selected_mode ? 2 : 1);
    expect_equal(scenario, "pre rising away from a cold settle", int'(pre_late), 0);
    expect_equal(scenario, "pre in the ambient state", int'(pre_while_ambient), 0);
    expect_equal(scenario, "pre during decisions", int'(pre_after_settle), 0);
    expect_equal(scenario, "cold lost before the cold decisions", int'(cold_lost), 0);
    expect_equal(scenario, "clk_cmp pulse wider than a cycle", int'(pulse_wide), 0);
    expect_equal(scenario, "cold after the test", int'(cold), int'(selected_mode));
  endtask

  task automatic run_test(input string scenario, input logic selected_mode, input logic bridged,
                          input logic wanted_pass, input logic [2:0] wanted_code);
    scenarios++;
    mode = selected_mode;
    bridge = bridged;
    wait_cycles(4);
    clear_monitor();
    pulse_start();
    wait_busy(scenario);
    expect_code({scenario, ", at start"}, 1'b0, 3'b000);
    wait_idle(scenario);
    wait_cycles(2);
    check_sequence(scenario, selected_mode);
    expect_code(scenario, wanted_pass, wanted_code);
  endtask


  // SCENARIOS
  // Replica over I_T for the typical part (rep_gain 0.999): 0.789 at code 0, 0.868 at 3, 1.000 at 8,
  // 1.130 at 13 and 1.183 at 15.
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    mode = 1'b0;
    bridge = 1'b0;
    vdd_v = 1.2;
    temp_c = 27.0;
    second_trim = 4'd8;
    set_part(TYPICAL, 8);
    wait_cycles(5);
    rst_n = 1'b1;
    wait_cycles(5);

    // good parts, both modes
    set_part(TYPICAL, 8);
    run_test("good part", 1'b0, 1'b0, 1'b1, 3'b000);
    $display("sequence_cycles = %0d", sequence_cycles);
    set_part(TYPICAL, 3);
    run_test("good part near the low edge, mode 1", 1'b1, 1'b0, 1'b1, 3'b000);
    // From the ambient state this part needs the precharge: without it the replica is at 0.75 at the first decision.
    set_part(TYPICAL, 3);
    run_test("good part near the low edge", 1'b0, 1'b0, 1'b1, 3'b000);
    set_part(TYPICAL, 13);
    run_test("good part near the high edge", 1'b0, 1'b0, 1'b1, 3'b000);

    // bias out of the window
    set_part(TYPICAL, 0);
    run_test("trim code 0", 1'b0, 1'b0, 1'b0, 3'b001);
    set_part(TYPICAL, 15);
    run_test("trim code 15, mode 1", 1'b1, 1'b0, 1'b0, 3'b010);
    set_part(GAIN_HIGH, 8);
    run_test("replica gain 25% high", 1'b0, 1'b0, 1'b0, 3'b010);
    set_part(GAIN_LOW, 8);
    run_test("replica gain 25% low, mode 1", 1'b1, 1'b0, 1'b0, 3'b001);
    // the trim brings both back inside (0.986 and 0.887)
    set_part(GAIN_HIGH, 0);
    run_test("replica gain 25% high at code 0", 1'b0, 1'b0, 1'b1, 3'b000);
    set_part(GAIN_LOW, 15);
    run_test("replica gain 25% low at code 15", 1'b0, 1'b0, 1'b1, 3'b000);

    // stuck bias
    // With no bench current the window's bias check holds lo in both states, so only fault0 is set.
    set_part(TYPICAL, 8);
    ibias_ua = 0.0;
    run_test("no bench current", 1'b0, 1'b0, 1'b0, 3'b001);
    set_part(TYPICAL, 8);
    ibias_ua = 0.0;
    run_test("no bench current, mode 1", 1'b1, 1'b0, 1'b0, 3'b001);
    set_part(AMBIENT_BIASED, 8);
    run_test("gate biased in the ambient state", 1'b0, 1'b0, 1'b0, 3'b100);
    set_part(AMBIENT_BIASED, 8);
    run_test("gate biased in the ambient state, mode 1", 1'b1, 1'b0, 1'b0, 3'b100);

    // combined codes
    set_part(AMBIENT_BIASED, 0);
    run_test("gate biased in the ambient state at code 0", 1'b0, 1'b0, 1'b0, 3'b101);
    set_part(AMBIENT_BIASED, 15);
    run_test("gate biased in the ambient state at code 15", 1'b0, 1'b0, 1'b0, 3'b110);
    set_part(GAIN_HIGH, 8);
    second_trim = 4'd0;
    cold_part[0] = SECOND;
    for (int index = 0; index < DECISIONS; index++)
      ambient_part[index] = TYPICAL;
    run_test("first cold decision low, the others high", 1'b0, 1'b0, 1'b0, 3'b011);

    // hi wired to lo, both on the low comparator: lo = 1 and hi = 1 in the ambient state
    set_part(TYPICAL, 8);
    run_test("hi bridged to lo", 1'b0, 1'b1, 1'b0, 3'b100);
    set_part(TYPICAL, 8);
    run_test("hi bridged to lo, mode 1", 1'b1, 1'b1, 1'b0, 3'b100);
    set_part(TYPICAL, 0);
    run_test("hi bridged to lo, trim code 0", 1'b0, 1'b1, 1'b0, 3'b111);

    // one decision of four, made by the second part or the biased gate
    set_part(TYPICAL, 8);
    second_trim = 4'd0;
    cold_part[0] = SECOND;
    run_test("first cold decision low", 1'b0, 1'b0, 1'b0, 3'b001);
    set_part(TYPICAL, 8);
    second_trim = 4'd0;
    cold_part[2] = SECOND;
    run_test("third cold decision low", 1'b0, 1'b0, 1'b0, 3'b001);
    set_part(TYPICAL, 8);
    second_trim = 4'd15;
    cold_part[DECISIONS - 1] = SECOND;
    run_test("last cold decision high", 1'b0, 1'b0, 1'b0, 3'b010);
    set_part(TYPICAL, 8);
    ambient_part[0] = AMBIENT_BIASED;
    run_test("first ambient decision not low", 1'b0, 1'b0, 1'b0, 3'b100);
    set_part(TYPICAL, 8);
    ambient_part[DECISIONS - 1] = AMBIENT_BIASED;
    run_test("last ambient decision not low", 1'b0, 1'b0, 1'b0, 3'b100);

    // mode changed while busy
    // The restore follows mode at the end of the ambient decisions, whatever it was at start.
    for (int direction = 0; direction < 2; direction++) begin
      string scenario;
      scenario = direction ? "mode 1 to 0 during the test" : "mode 0 to 1 during the test";
      scenarios++;
      set_part(TYPICAL, 8);
      mode = direction[0];
      bridge = 1'b0;
      wait_cycles(4);
      clear_monitor();
      pulse_start();
      wait_busy(scenario);
      wait_cycles(COLD_SETTLE / 2);
      mode = ~direction[0];
      wait_idle(scenario);
      wait_cycles(2);
      check_sequence(scenario, ~direction[0]);
      expect_code(scenario, 1'b1, 3'b000);
    end

    // start while busy
    begin
      string scenario;
      scenario = "start ignored while busy";
      scenarios++;
      set_part(TYPICAL, 8);
      mode = 1'b0;
      bridge = 1'b0;
      wait_cycles(4);
      clear_monitor();
      pulse_start();
      wait_busy(scenario);
      wait_cycles(COLD_SETTLE / 2);
      pulse_start();
      wait_cycles(COLD_SETTLE + 2 * DECISIONS);
      // held high across the end of the test
      @(negedge clk) start = 1'b1;
      wait_idle(scenario);
      wait_cycles(2);
      check_sequence(scenario, 1'b0);
      expect_code(scenario, 1'b1, 3'b000);
      wait_cycles(20);
      expect_equal(scenario, "busy after the test with start held", int'(busy), 0);
      start = 1'b0;
      wait_cycles(4);
    end

    // verdict latched until the next start
    begin
      string scenario;
      scenario = "verdict latched";
      scenarios++;
      set_part(TYPICAL, 15);
      run_test(scenario, 1'b0, 1'b0, 1'b0, 3'b010);
      set_part(AMBIENT_BIASED, 0);
      ibias_ua = 0.0;
      bridge = 1'b1;
      for (int step = 0; step < 4; step++) begin
        mode = step[0];
        wait_cycles(50);
        expect_code({scenario, ", idle"}, 1'b0, 3'b010);
        expect_equal({scenario, ", idle"}, "cold", int'(cold), int'(mode));
        expect_equal({scenario, ", idle"}, "clk_cmp pulses", cold_pulses + ambient_pulses, 2 * DECISIONS);
      end
      set_part(TYPICAL, 8);
      run_test("pass after a fault", 1'b0, 1'b0, 1'b1, 3'b000);
      set_part(AMBIENT_BIASED, 0);
      mode = 1'b1;
      wait_cycles(100);
      expect_code("pass latched", 1'b1, 3'b000);
    end

    // reset during a test
    begin
      string scenario;
      scenario = "reset during the test";
      scenarios++;
      set_part(AMBIENT_BIASED, 0);
      mode = 1'b0;
      wait_cycles(4);
      pulse_start();
      wait_busy(scenario);
      // in the middle of the cold decisions
      wait_cycles(COLD_SETTLE + DECISIONS);
      expect_equal(scenario, "busy before the reset", int'(busy), 1);
      @(negedge clk) rst_n = 1'b0;
      #1;
      expect_equal(scenario, "busy", int'(busy), 0);
      expect_code(scenario, 1'b0, 3'b000);
      expect_equal(scenario, "cold", int'(cold), 0);
      expect_equal(scenario, "clk_cmp", int'(clk_cmp), 0);
      expect_equal(scenario, "pre", int'(pre), 0);
      wait_cycles(3);
      rst_n = 1'b1;
      set_part(TYPICAL, 8);
      run_test("good part after a reset", 1'b0, 1'b0, 1'b1, 3'b000);
    end

    $display("scenarios = %0d", scenarios);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
