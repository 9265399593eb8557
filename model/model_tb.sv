// Badlane model access bench
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD_NS = 8.0;
  localparam integer CYCLES = 4;

  logic CLK = 1'b0;
  logic RE = 1'b0;
  logic WE = 1'b0;
  logic [3:0] A = 4'd0;
  logic [15:0] D = 16'd0;
  logic VDD = 1'b1;
  logic VSS = 1'b0;
  wire [15:0] Q;

  badlane dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD), .VSS(VSS));

  // Cycle plan of the transistor bench
  bit plan_write [0:CYCLES-1] = '{1'b1, 1'b0, 1'b1, 1'b0};
  logic [3:0] plan_address [0:CYCLES-1] = '{4'd0, 4'd0, 4'd15, 4'd15};
  logic [15:0] plan_data [0:CYCLES-1] = '{16'h5555, 16'h5555, 16'hAAAA, 16'hAAAA};

  integer cycle = -1;
  real edge_time;
  real change_time [0:CYCLES-1];
  integer changes [0:CYCLES-1] = '{0, 0, 0, 0};
  logic [15:0] held [0:CYCLES-1];

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Keep Q as each cycle left it
  always @(posedge CLK) begin
    if (cycle >= 0 && cycle < CYCLES)
      held[cycle] = Q;
    cycle++;
    edge_time = $realtime;
  end

  // Time the first move of Q in each cycle
  always @(Q)
    if (cycle >= 0 && cycle < CYCLES) begin
      if (changes[cycle] == 0)
        change_time[cycle] = $realtime - edge_time;
      changes[cycle]++;
    end

  initial begin
    real slowest;
    integer errors;

    // Drive each cycle from the falling edge before it
    for (integer index = 0; index < CYCLES; index++) begin
      RE = !plan_write[index];
      WE = plan_write[index];
      A = plan_address[index];
      D = plan_data[index];
      $display("model_tb: cycle %0d, %0s word %0d", index + 1, plan_write[index] ? "write" : "read",
               plan_address[index]);
      @(negedge CLK);
    end

    // Close the last cycle with an idle one
    RE = 1'b0;
    WE = 1'b0;
    @(posedge CLK);
    #1;

    // Check Q against the plan
    errors = 0;
    slowest = 0.0;
    for (integer index = 0; index < CYCLES; index++) begin
      if (plan_write[index]) begin
        if (changes[index] != 0) begin
          $display("model_tb: Q moved in the write of cycle %0d", index + 1);
          errors++;
        end
      end else begin
        if (changes[index] == 0)
          $fatal(1, "model_tb: Q never changed in the read of word %0d", plan_address[index]);
        if (held[index] !== plan_data[index]) begin
          $display("model_tb: the read of word %0d gave %h, not %h", plan_address[index],
                   held[index], plan_data[index]);
          errors++;
        end
        if (change_time[index] > slowest)
          slowest = change_time[index];
      end
    end

    $display("simulated_access_ns = %.4f", slowest);
    $display("read_errors = %0d", errors);
    if (errors != 0)
      $fatal(1, "model_tb: %0d read errors", errors);
    $finish(0);
  end

endmodule
