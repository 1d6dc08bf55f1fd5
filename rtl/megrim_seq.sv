module megrim_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic rate,
  input  logic bit_c,
  output logic phi1_c,
  output logic clr_c,
  output logic phi2_c,
  output logic strobe_c,
  output logic bias_c,
  output logic \bit ,
  output logic bit_valid
);

  // the port named bit is a keyword in SystemVerilog, so it is escaped here
  // and must be connected as .\bit ( ) by every parent

  localparam logic [7:0] FastLast = 8'd7;
  localparam logic [7:0] SlowLast = 8'd159;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // iteration counter
  // en and rate are taken only at a boundary, which is every cycle while stopped
  logic [7:0] count, count_next;
  logic       running, running_next;
  logic       slow, slow_next;
  logic       boundary;

  assign boundary = !running || count == (slow ? SlowLast : FastLast);

  always_comb begin
    if (boundary) begin
      count_next   = 8'd0;
      running_next = en;
      slow_next    = rate;
    end else begin
      count_next   = count + 8'd1;
      running_next = running;
      slow_next    = slow;
    end
  end

  // phases and bit
  // the outputs decode the next count so that each one is a flip-flop output
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count     <= 8'd0;
      running   <= 1'b0;
      slow      <= 1'b0;
      bias_c    <= 1'b0;
      strobe_c  <= 1'b0;
      phi1_c    <= 1'b0;
      clr_c     <= 1'b0;
      phi2_c    <= 1'b0;
      \bit      <= 1'b0;
      bit_valid <= 1'b0;
    end else begin
      count     <= count_next;
      running   <= running_next;
      slow      <= slow_next;
      clr_c     <= running_next && count_next == 8'd0;
      bias_c    <= running_next && count_next >= 8'd1 && count_next <= 8'd3;
      phi2_c    <= running_next && count_next == 8'd1;
      strobe_c  <= running_next && count_next == 8'd2;
      phi1_c    <= running_next && count_next == 8'd3;
      bit_valid <= running && count == 8'd3;
      if (running && count == 8'd3) \bit <= bit_c;
    end
  end

endmodule
