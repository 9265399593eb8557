// Badlane self-test bench
`timescale 1ns/1ps

module bist_tb;

  localparam real PERIOD_NS = 8.0;
  localparam integer RESET_CYCLES = 4;
  localparam integer CYCLE_LIMIT = 400;
  localparam integer HOLD_CYCLES = 16;
  localparam integer OPERATIONS = 320;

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

  // Expected operations, in March notation
  logic expected_write [0:OPERATIONS-1];
  logic [3:0] expected_address [0:OPERATIONS-1];
  logic [15:0] expected_data [0:OPERATIONS-1];
  integer planned = 0;

  function automatic logic [15:0] pattern(input bit checkerboard, input logic [3:0] address,
                                          input bit value);
    logic [15:0] zero;
    zero = checkerboard ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000;
    return value ? ~zero : zero;
  endfunction

  task automatic plan(input bit checkerboard, input bit downward, input string steps);
    logic [3:0] address;
    for (integer index = 0; index < 16; index++) begin
      address = downward ? 4'(15 - index) : 4'(index);
      for (integer position = 0; position < steps.len(); position += 2) begin
        expected_write[planned] = steps[position] == "w";
        expected_address[planned] = address;
        expected_data[planned] = pattern(checkerboard, address, steps[position + 1] == "1");
        planned++;
      end
    end
  endtask

  initial
    for (integer checkerboard = 0; checkerboard < 2; checkerboard++) begin
      plan(checkerboard, 0, "w0");
      plan(checkerboard, 0, "r0w1");
      plan(checkerboard, 0, "r1w0");
      plan(checkerboard, 1, "r0w1");
      plan(checkerboard, 1, "r1w0");
      plan(checkerboard, 0, "r0");
    end

  // Compare each operation the macro takes with the plan
  integer reads = 0;
  integer writes = 0;
  integer order_errors = 0;
  real read_edge = 0.0;
  real slowest = 0.0;

  always @(posedge clk)
    if (rst_n === 1'b1 && (mem_re !== 1'b0 || mem_we !== 1'b0)) begin
      if (reads + writes >= OPERATIONS) begin
        order_errors++;
        $display("bist_tb: operation after the last one at %.1f ns", $realtime);
      end else if (mem_we !== expected_write[reads + writes] ||
                   (mem_we === 1'b0 && mem_re !== 1'b1) ||
                   mem_a !== expected_address[reads + writes] ||
                   (mem_we === 1'b1 && mem_d !== expected_data[reads + writes])) begin
        order_errors++;
        if (order_errors <= 5)
          $display("bist_tb: operation %0d is re %b we %b a %0d d %h, expected %s of word %0d with %h",
                   reads + writes, mem_re, mem_we, mem_a, mem_d,
                   expected_write[reads + writes] ? "a write" : "a read",
                   expected_address[reads + writes], expected_data[reads + writes]);
      end
      if (mem_we === 1'b1) writes++;
      else begin
        reads++;
        read_edge = $realtime;
      end
    end

  // Time Q from the edge of the read that moved it
  always @(mem_q)
    if (reads > 0 && $realtime - read_edge > slowest)
      slowest = $realtime - read_edge;

  // Reset, run to done, then watch the results hold
  initial begin
    integer cycles;
    integer held;
    logic [9:0] result;

    #0 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
    $display("bist_tb: reset released at %.1f ns", $realtime);

    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      if (cycles % 80 == 0)
        $display("bist_tb: cycle %0d, %0d reads and %0d writes", cycles, reads, writes);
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

    $display("bist_tb: done %b fail %b address %0d bit %0d cycles %0d reads %0d writes %0d order_errors %0d held %0d access_ns %.3f",
             done, fail, fail_address, fail_bit, cycles, reads, writes, order_errors, held, slowest);
    $finish;
  end

endmodule
