// Badlane March C- self-test

module bist (
  input  logic        clk,
  input  logic        rst_n,
  output logic        mem_re,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_address,
  output logic [3:0]  fail_bit
);

  // Reset is asserted asynchronously and released on the second rising edge after rst_n rises.
  // Every register below clears to zero, so the macro sees neither a read nor a write in reset.
  logic [1:0] rst_sync_n;
  logic       rst_local_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync_n <= 2'b00;
    else        rst_sync_n <= {rst_sync_n[0], 1'b1};

  assign rst_local_n = rst_sync_n[1];

  // Sequencer state
  logic       background;  // 0 solid, 1 checkerboard
  logic [2:0] element;
  logic [3:0] count;
  logic       second;
  logic       finished;

  // Decode the current operation
  logic        descending;
  logic        single;
  logic        write;
  logic        value;
  logic [3:0]  address;
  logic [15:0] checkerboard;
  logic [15:0] word;

  assign descending   = element == 3'd3 || element == 3'd4;
  assign single       = element == 3'd0 || element == 3'd5;
  assign write        = element == 3'd0 || second;
  assign value        = (element == 3'd2 || element == 3'd4) != second;
  assign address      = descending ? ~count : count;
  assign checkerboard = address[0] ? 16'haaaa : 16'h5555;
  assign word         = {16{value}} ^ (background ? checkerboard : 16'h0000);

  // Issue one operation a cycle on the falling edge, half a period from either rising edge
  always_ff @(negedge clk or negedge rst_local_n)
    if (!rst_local_n) begin
      mem_re     <= 1'b0;
      mem_we     <= 1'b0;
      mem_a      <= 4'd0;
      mem_d      <= 16'd0;
      background <= 1'b0;
      element    <= 3'd0;
      count      <= 4'd0;
      second     <= 1'b0;
      finished   <= 1'b0;
    end else if (finished) begin
      mem_re <= 1'b0;
      mem_we <= 1'b0;
    end else begin
      // A read carries its expected word on mem_d, which the macro ignores.
      mem_re <= 1'b1;
      mem_we <= write;
      mem_a  <= address;
      mem_d  <= word;

      // step to the next operation
      if (!single && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        count  <= count + 4'd1;
        if (count == 4'd15) begin
          if (element != 3'd5) begin
            element <= element + 3'd1;
          end else begin
            element    <= 3'd0;
            background <= 1'b1;
            finished   <= background;
          end
        end
      end
    end

  // Capture what the macro sampled at this edge
  logic        check;
  logic        check_last;
  logic [3:0]  check_address;
  logic [15:0] expected;

  always_ff @(posedge clk or negedge rst_local_n)
    if (!rst_local_n) begin
      check         <= 1'b0;
      check_last    <= 1'b0;
      check_address <= 4'd0;
      expected      <= 16'd0;
    end else begin
      check         <= mem_re && !mem_we;
      check_last    <= finished;
      check_address <= mem_a;
      expected      <= mem_d;
    end

  // Compare Q one period after the read's edge
  logic [15:0] mismatch;
  logic [3:0]  lowest;

  // Written as equal-else so that an X or Z on Q in simulation counts as a mismatch
  always_comb
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (mem_q[bit_index] == expected[bit_index]) mismatch[bit_index] = 1'b0;
      else                                         mismatch[bit_index] = 1'b1;

  always_comb begin
    lowest = 4'd0;
    for (int bit_index = 15; bit_index >= 0; bit_index--)
      if (mismatch[bit_index]) lowest = 4'(bit_index);
  end

  // Record the first failing read, then hold until reset
  always_ff @(posedge clk or negedge rst_local_n)
    if (!rst_local_n) begin
      done         <= 1'b0;
      fail         <= 1'b0;
      fail_address <= 4'd0;
      fail_bit     <= 4'd0;
    end else if (check && !done) begin
      if (mismatch != 16'd0 && !fail) begin
        fail         <= 1'b1;
        fail_address <= check_address;
        fail_bit     <= lowest;
      end
      if (check_last) done <= 1'b1;
    end

endmodule
