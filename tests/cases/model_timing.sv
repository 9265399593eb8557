// Model timing check bench
`timescale 1ns/1ps

module model_timing;

  logic CLK = 1'b0;
  logic RE = 1'b0;
  logic WE = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'd0;
  logic VDD = 1'b1;
  logic VSS = 1'b0;
  wire [15:0] Q;

  badlane dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD), .VSS(VSS));

  always #4 CLK = ~CLK;

  task automatic run_inputs(input logic read_enable, input logic write_enable,
                            input logic [3:0] address, input logic [15:0] data);
    RE = read_enable;
    WE = write_enable;
    A = address;
    D = data;
  endtask

  task automatic run(input logic read_enable, input logic write_enable, input logic [3:0] address,
                     input logic [15:0] data);
    run_inputs(read_enable, write_enable, address, data);
    @(negedge CLK);
  endtask

  task automatic flip(input string pin, input bit unknown);
    if (pin == "RE")
      RE = unknown ? 1'bx : !RE;
    else if (pin == "WE")
      WE = unknown ? 1'bx : !WE;
    else if (pin == "A")
      A = unknown ? 4'bx : A ^ 4'd1;
    else if (pin == "D")
      D = unknown ? 16'bx : D ^ 16'h0001;
    else
      $fatal(1, "model_timing: no pin %0s", pin);
  endtask

  initial begin
    string kind, pin;
    real skew;

    if (!$value$plusargs("cycle=%s", kind) || !$value$plusargs("pin=%s", pin))
      $fatal(1, "model_timing: give +cycle=read|write|idle and +pin=RE|WE|A|D");

    // Fill words 3 and 4 and leave word 3 on Q
    run(0, 1, 3, 16'h1234);
    run(0, 1, 4, 16'h4321);
    run(1, 0, 3, 16'h0000);
    $display("q_before = %h", Q);

    // Set up the cycle under test
    if (kind == "read")
      run_inputs(1, 0, 4, 16'h0000);
    else if (kind == "write")
      run_inputs(0, 1, 4, 16'h5A5A);
    else if (kind == "idle")
      run_inputs(0, 0, 4, 16'h0000);
    else
      $fatal(1, "model_timing: no cycle %0s", kind);

    // Move one pin against the rising edge, or hold it unknown
    if ($value$plusargs("skew=%f", skew)) begin
      if (skew < 0.0) begin
        #(4.0 + skew);
        flip(pin, 0);
        @(negedge CLK);
      end else begin
        @(posedge CLK);
        #(skew);
        flip(pin, 0);
        @(negedge CLK);
      end
    end else begin
      flip(pin, 1);
      @(negedge CLK);
    end
    $display("q_after = %h", Q);

    // Read both words back cleanly
    run(1, 0, 3, 16'h0000);
    $display("word_3 = %h", Q);
    run(1, 0, 4, 16'h0000);
    $display("word_4 = %h", Q);
    $finish(0);
  end

endmodule
