// Frame sequencer, bit pointer and code assembly of one SAR channel.
`timescale 1ps/1ps

module sar_channel #(
  // units of the capacitor DAC moved by decisions 1 to 10 (first in the top byte), as
  // tools/gen_capdac.py draws them
  parameter logic [79:0] WEIGHTS = {8'd236, 8'd126, 8'd68, 8'd37, 8'd20, 8'd11, 8'd6, 8'd4, 8'd2, 8'd1}
) (
  input  logic        clk,
  input  logic        rst,
  input  logic [3:0]  cycle,       // rising edge in this channel's own frame, 0 is its sampling edge
  input  logic [10:0] bit_p,       // bit 10 is decision 1: inp was above inn
  input  logic [10:0] bit_n,
  output logic        track,
  output logic        enable,
  output logic        clear,
  output logic [10:0] select,      // one-hot, bit 10 is decision 1
  output logic [9:0]  code,
  output logic        code_valid
);

  // DECISION SCHEDULE
  // Decisions 1..7 on edges 1..7 and 8..11 on edges 9..12. Edge 8 is the other channel's sampling edge.
  function automatic logic [3:0] decision_at(input logic [3:0] edge_number);
    if (edge_number >= 4'd1 && edge_number <= 4'd7)
      return edge_number;
    else if (edge_number >= 4'd9 && edge_number <= 4'd12)
      return edge_number - 4'd1;
    else
      return 4'd0;
  endfunction

  // CODE ASSEMBLY
  // The sum is kept in half codes. A latch left at reset on both sides is a decision that came too
  // late; its DAC bit did not move, so it counts at half its weight. An undecided decision 11 is
  // half a code and is dropped by the final shift.
  function automatic logic [9:0] assemble(input logic [10:0] set_p, input logic [10:0] set_n);
    logic [11:0] half_codes;
    half_codes = '0;
    for (int k = 0; k < 10; k++) begin
      if (set_p[10 - k] && !set_n[10 - k])
        half_codes = half_codes + {WEIGHTS[8 * (9 - k) +: 8], 2'b00};
      else if (set_p[10 - k] == set_n[10 - k])
        half_codes = half_codes + {WEIGHTS[8 * (9 - k) +: 8], 1'b0};
    end
    if (set_p[0] && !set_n[0])
      half_codes = half_codes + 12'd2;
    else if (set_p[0] == set_n[0])
      half_codes = half_codes + 12'd1;
    return half_codes[10:1];
  endfunction

  // OUTPUTS TO THE ANALOG SIDE
  // Set on the falling edge ahead of the rising edge they serve, so they are settled through its
  // high phase. The track request is taken by the retimer on that rising edge.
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
      track  <= (next_edge >= 4'd13);
      enable <= (next_decision != 4'd0);
      clear  <= (next_edge >= 4'd14);
      select <= (next_decision != 4'd0) ? (11'b100_0000_0000 >> (next_decision - 4'd1)) : 11'd0;
    end
  end

  // CODE CAPTURE
  // Decision 11's latch listens until the falling edge after edge 12, so the bits are read on edge 13
  // and cleared on the falling edge after it. The register sees cycle as it was before the edge.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      code       <= '0;
      code_valid <= 1'b0;
    end else begin
      code_valid <= (cycle == 4'd12);
      if (cycle == 4'd12)
        code <= assemble(bit_p, bit_n);
    end
  end

endmodule
