// Badlane self-test reset bench
`timescale 1ns/1ps

module bist_reset_tb;

  localparam real PERIOD_NS = 8.0;
  localparam real SETTLE_NS = 0.001;
  localparam integer FIRST_RESET_CYCLES = 5;
  localparam integer RUN_BEFORE_RESET = 150;
  localparam integer SECOND_RESET_CYCLES = 3;
  localparam integer CYCLE_LIMIT = 400;
  localparam integer HOLD_CYCLES = 16;

  logic clk = 1'b0;
  logic rst_n;
  wire mem_re, mem_we, done, fail;
  wire [3:0] mem_a, fail_address, fail_bit;
  wire [15:0] mem_d, mem_q;

  bist dut (.clk(clk), .rst_n(rst_n), .mem_re(mem_re), .mem_we(mem_we), .mem_a(mem_a),
            .mem_d(mem_d), .mem_q(mem_q), .done(done), .fail(fail),
            .fail_address(fail_address), .fail_bit(fail_bit));

  badlane macro (.CLK(clk), .RE(mem_re), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q),
                 .VDD(1'b1), .VSS(1'b0));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Check every output for X or Z, and for its reset value while rst_n is low
  integer checks = 0;
  integer unknown = 0;
  integer reset_errors = 0;
  bit armed = 0;

  task automatic check_one(input string name, input logic [15:0] value, input bit known);
    if (!known) begin
      unknown++;
      if (unknown <= 10)
        $display("bist_reset_tb: %0s is X or Z at %.3f ns", name, $realtime);
    end else if (rst_n === 1'b0 && value !== 16'd0) begin
      reset_errors++;
      if (reset_errors <= 10)
        $display("bist_reset_tb: %0s is %h in reset at %.3f ns", name, value, $realtime);
    end
  endtask

  task automatic check_outputs();
    checks++;
    check_one("mem_re", mem_re, ^mem_re !== 1'bx);
    check_one("mem_we", mem_we, ^mem_we !== 1'bx);
    check_one("mem_a", mem_a, ^mem_a !== 1'bx);
    check_one("mem_d", mem_d, ^mem_d !== 1'bx);
    check_one("done", done, ^done !== 1'bx);
    check_one("fail", fail, ^fail !== 1'bx);
    check_one("fail_address", fail_address, ^fail_address !== 1'bx);
    check_one("fail_bit", fail_bit, ^fail_bit !== 1'bx);
  endtask

  always @(posedge clk or negedge clk)
    if (armed) check_outputs();

  always @(rst_n) begin
    #(SETTLE_NS);
    armed = 1;
    check_outputs();
  end

  // Reset from time 0, release, reset again mid-test, release, run to done
  initial begin
    integer cycles;
    integer held;
    logic [9:0] result;

    // assert after time 0's processes have started, so that the asynchronous clear is seen
    #0 rst_n = 1'b0;
    repeat (FIRST_RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
    $display("bist_reset_tb: reset released at %.1f ns", $realtime);

    repeat (RUN_BEFORE_RESET) @(posedge clk);
    @(negedge clk);
    #1 rst_n = 1'b0;
    $display("bist_reset_tb: reset asserted at %.1f ns, during operation", $realtime);
    repeat (SECOND_RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
    $display("bist_reset_tb: reset released at %.1f ns", $realtime);

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
    end

    held = 0;
    if (done === 1'b1) begin
      result = {fail, fail_address, fail_bit, done};
      held = 1;
      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        if ({fail, fail_address, fail_bit, done} !== result || mem_re !== 1'b0 || mem_we !== 1'b0)
          held = 0;
      end
    end

    $display("bist_reset_tb: checks %0d unknown %0d reset_errors %0d done %b fail %b address %0d bit %0d cycles %0d held %0d",
             checks, unknown, reset_errors, done, fail, fail_address, fail_bit, cycles, held);
    $finish;
  end

endmodule
