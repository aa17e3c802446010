// Two-channel SAR sequencer with the shared 16-cycle frame and the interleaved output register.
`timescale 1ps/1ps

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [10:0] bit_p_a,
  input  logic [10:0] bit_n_a,
  input  logic [10:0] bit_p_b,
  input  logic [10:0] bit_n_b,
  output logic       track_a,
  output logic       enable_a,
  output logic       clear_a,
  output logic [10:0] select_a,
  output logic       track_b,
  output logic       enable_b,
  output logic       clear_b,
  output logic [10:0] select_b,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       dchan
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst = !reset_sync[1];

  // FRAME COUNTER
  // cycle_a is the rising edge just taken in channel A's frame; channel B runs 8 cycles behind.
  logic [3:0] cycle_a;
  logic [3:0] cycle_b;
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      cycle_a <= 4'd0;
    else
      cycle_a <= cycle_a + 4'd1;
  end
  assign cycle_b = cycle_a + 4'd8;

  // CHANNELS
  logic [9:0] code_a, code_b;
  logic       valid_a, valid_b;

  sar_channel channel_a (
    .clk(clk), .rst(rst), .cycle(cycle_a), .bit_p(bit_p_a), .bit_n(bit_n_a),
    .track(track_a), .enable(enable_a), .clear(clear_a), .select(select_a),
    .code(code_a), .code_valid(valid_a)
  );

  sar_channel channel_b (
    .clk(clk), .rst(rst), .cycle(cycle_b), .bit_p(bit_p_b), .bit_n(bit_n_b),
    .track(track_b), .enable(enable_b), .clear(clear_b), .select(select_b),
    .code(code_b), .code_valid(valid_b)
  );

  // OUTPUT REGISTER
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      dout   <= '0;
      dvalid <= 1'b0;
      dchan  <= 1'b0;
    end else begin
      dvalid <= valid_a | valid_b;
      if (valid_a) begin
        dout  <= code_a;
        dchan <= 1'b0;
      end else if (valid_b) begin
        dout  <= code_b;
        dchan <= 1'b1;
      end
    end
  end

endmodule
