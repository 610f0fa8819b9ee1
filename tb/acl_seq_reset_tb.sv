// Reset test of the sequencer: every output known and at its reset value, and cold following mode.
`timescale 1ns / 1ps

module acl_seq_reset_tb;

  localparam real HALF_PERIOD = 10.0;  // 50 MHz

  logic clk, rst_n, start, mode, hi, lo;
  logic cold, pre, clk_cmp, busy, pass, fault0, fault1, fault2;
  logic clock_running;

  int unknown_outputs = 0;
  int cold_mismatches = 0;
  int reset_mismatches = 0;
  int checks = 0;

  acl_seq dut (
    .clk, .rst_n, .start, .mode, .hi, .lo,
    .cold, .pre, .clk_cmp, .busy, .pass, .fault0, .fault1, .fault2
  );

  // CLOCK
  initial clk = 1'b0;
  always #(HALF_PERIOD) if (clock_running) clk = ~clk;

  // CHECK
  task automatic check(input string where);
    logic [7:0] outputs;
    outputs = {cold, pre, clk_cmp, busy, pass, fault0, fault1, fault2};
    checks++;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output bit %0d (cold pre clk_cmp busy pass fault0 fault1 fault2 from 7) at %0t, %s",
                 bit_index, $time, where);
      end
    end
    if (cold !== mode) begin
      cold_mismatches++;
      $display("cold = %b with mode = %b at %0t, %s", cold, mode, $time, where);
    end
    // No test has run, so every other output stays at its reset value of 0. Unknown bits are counted above.
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (outputs[bit_index] === 1'b1) begin
        reset_mismatches++;
        $display("reset value: output bit %0d is 1 at %0t, %s", bit_index, $time, where);
      end
    end
  endtask

  task automatic both_modes(input string where);
    mode = 1'b0;
    #3 check({where, ", mode 0"});
    mode = 1'b1;
    #3 check({where, ", mode 1"});
  endtask

  // SEQUENCE
  initial begin
    // rst_n starts unknown, as at power-up, and the tester then drives it low.
    clock_running = 1'b0;
    rst_n = 1'bx;
    start = 1'b0;
    mode = 1'b0;
    hi = 1'b0;
    lo = 1'b0;
    #1 rst_n = 1'b0;

    #5 both_modes("clock stopped low");

    clk = 1'b1;
    #5 both_modes("clock stopped high");

    // Inputs unknown as well, because the tester may float them under reset.
    start = 1'bx;
    hi = 1'bx;
    lo = 1'bx;
    #5 both_modes("clock stopped, start hi lo unknown");
    start = 1'b0;
    hi = 1'b0;
    lo = 1'b0;

    clk = 1'b0;
    clock_running = 1'b1;
    for (int cycle = 0; cycle < 8; cycle++) begin
      start = cycle[0];
      hi = cycle[1];
      lo = cycle[2];
      @(posedge clk) #1 check("clock running");
      mode = ~mode;
      @(negedge clk) #1 check("clock running");
    end

    clock_running = 1'b0;
    #(4 * HALF_PERIOD) both_modes("clock stopped again");

    // RELEASE
    // start stays low, so the sequencer must stay idle with the clock running again.
    start = 1'b0;
    rst_n = 1'b1;
    #3 both_modes("released, clock stopped");
    clock_running = 1'b1;
    for (int cycle = 0; cycle < 8; cycle++) begin
      hi = cycle[0];
      lo = cycle[1];
      @(posedge clk) #1 check("released, clock running");
      mode = ~mode;
      @(negedge clk) #1 check("released, clock running");
    end
    clock_running = 1'b0;

    $display("checks = %0d", checks);
    $display("cold_mismatches = %0d", cold_mismatches);
    $display("reset_mismatches = %0d", reset_mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
