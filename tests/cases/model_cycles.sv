// Model cycle bench
`timescale 1ns/1ps

module model_cycles;

  logic CLK = 1'b0;
  logic RE = 1'b0;
  logic WE = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'd0;
  logic VDD = 1'b1;
  logic VSS = 1'b0;
  wire [15:0] Q;
  integer moves = 0;
  bit counting = 0;

  badlane dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD), .VSS(VSS));

  always #4 CLK = ~CLK;

  always @(Q)
    if (counting)
      moves++;

  // Drive one cycle from a falling edge to the next
  task automatic run(input logic read_enable, input logic write_enable, input logic [3:0] address,
                     input logic [15:0] data);
    RE = read_enable;
    WE = write_enable;
    A = address;
    D = data;
    @(negedge CLK);
  endtask

  initial begin
    #0.1;
    $display("q_at_start = %h", Q);

    // Power-up state
    run(1, 0, 0, 16'h0000);
    $display("q_unwritten = %h", Q);
    run(0, 1, 1, 16'h00FF);
    $display("q_after_first_write = %h", Q);
    run(1, 0, 1, 16'h0000);
    $display("q_read_1 = %h", Q);

    // Writes and idles leave Q alone
    counting = 1;
    run(0, 0, 1, 16'hFFFF);
    run(0, 1, 2, 16'hF0F0);
    run(1, 1, 3, 16'h0F0F);
    run(0, 0, 3, 16'h0000);
    counting = 0;
    $display("q_moves = %0d", moves);
    $display("q_after_writes = %h", Q);

    // Read back both kinds of write
    run(1, 0, 3, 16'h0000);
    $display("q_read_3 = %h", Q);
    run(1, 0, 2, 16'h0000);
    $display("q_read_2 = %h", Q);
    run(1, 0, 0, 16'h0000);
    $display("q_read_0 = %h", Q);

    // Take an edge with VDD low
    run(1, 0, 1, 16'h0000);
    VDD = 1'b0;
    run(0, 0, 1, 16'h0000);
    VDD = 1'b1;
    $display("q_power_off = %h", Q);
    run(1, 0, 1, 16'h0000);
    $display("q_after_power = %h", Q);
    $finish(0);
  end

endmodule
