// Frame sequencer, bit pointer and code assembly of one SAR channel.
`timescale 1ps/1ps

module sar_channel (
  input  logic       clk,
  input  logic       rst,
  input  logic [3:0] cycle,        // rising edge in this channel's own frame, 0 is its sampling edge
  input  logic [9:0] bit_p,        // latch k set: inp was above inn at decision k+1
  input  logic [9:0] bit_n,
  output logic       track,
  output logic       enable,
  output logic       clear,
  output logic [9:0] select,
  output logic [9:0] code,
  output logic       code_valid
);

  // DECISION SCHEDULE
  // Decisions 1..7 on edges 1..7 and 8..10 on edges 9..11; edge 8 is the other channel's sampling edge.
  function automatic logic [3:0] decision_at(input logic [3:0] edge_number);
    if (edge_number >= 4'd1 && edge_number <= 4'd7)
      return edge_number;
    else if (edge_number >= 4'd9 && edge_number <= 4'd11)
      return edge_number - 4'd1;
    else
      return 4'd0;
  endfunction

  // CODE FROM BOTH SIDES OF EVERY LATCH
  // A latch left at reset on both sides is a decision that came too late. Its DAC bit did not move,
  // so it counts at half its weight.
  function automatic logic [9:0] assemble(input logic [9:0] set_p, input logic [9:0] set_n);
    logic [10:0] sum;
    sum = '0;
    for (int k = 0; k < 10; k++) begin
      if (set_p[9 - k] && !set_n[9 - k])
        sum = sum + (11'd512 >> k);
      else if (set_p[9 - k] == set_n[9 - k])
        sum = sum + (11'd256 >> k);
    end
    return (sum > 11'd1023) ? 10'd1023 : sum[9:0];
  endfunction

  // OUTPUTS TO THE ANALOG SIDE
  // Set on the falling edge ahead of the rising edge they serve, so they are settled through its high phase.
  logic [3:0] next_edge;
  logic [3:0] next_decision;
  assign next_edge = cycle + 4'd1;
  assign next_decision = decision_at(next_edge);

  always_ff @(negedge clk or posedge rst) begin
    if (rst) begin
      track  <= 1'b0;
      enable <= 1'b0;
      clear  <= 1'b1;
      select <= '0;
    end else begin
      track  <= (next_edge >= 4'd12);
      enable <= (next_decision != 4'd0);
      clear  <= (next_edge >= 4'd13);
      select <= (next_decision != 4'd0) ? (10'b1000000000 >> (next_decision - 4'd1)) : 10'd0;
    end
  end

  // CODE CAPTURE
  // The latches hold from the end of decision 10 (edge 11) until the clear after edge 12. The register
  // samples cycle as it was before this edge, so cycle 11 here is the rising edge 12.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      code_valid <= (cycle == 4'd11);
      if (cycle == 4'd11)
        code <= assemble(bit_p, bit_n);
    end
  end

endmodule
