// Model normal tail bench
`timescale 1ns/1ps

module model_tail;

  logic CLK = 1'b0;
  wire [15:0] Q;

  badlane dut (.CLK(CLK), .RE(1'b0), .WE(1'b0), .A(4'd0), .D(16'd0), .Q(Q), .VDD(1'b1),
               .VSS(1'b0));

  real points [0:8] = '{-2.0, 0.0, 0.5, 1.0, 2.0, 4.5, 5.0, 5.33, 8.0};

  initial begin
    #0.1;
    foreach (points[index])
      $display("tail %.2f = %.8e", points[index], dut.tail(points[index]));
    $finish(0);
  end

endmodule
