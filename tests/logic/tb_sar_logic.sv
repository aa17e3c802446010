// Self-checking bench of the SAR sequencer around an ideal sub-binary monotonic converter.
`timescale 1ps/1ps

`ifndef WEIGHT_LIST
`define WEIGHT_LIST 236, 126, 68, 37, 20, 11, 6, 4, 2, 1
`endif

module tb_sar_logic;

  localparam int PERIOD = 2500;
  localparam int CODES = 40;
  int WEIGHTS [10] = '{`WEIGHT_LIST};

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [10:0] bit_p_a, bit_n_a, bit_p_b, bit_n_b;
  logic track_a, enable_a, clear_a, track_b, enable_b, clear_b;
  logic [10:0] select_a, select_b;
  logic [9:0] dout;
  logic dvalid, dchan;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // TEST INPUTS
  // Differential input in LSB and the decision (1..11) that comes too late, 0 for none. Even
  // entries go to channel A and odd ones to B, so every late decision is tried on both.
  real inputs [CODES] = '{
    0.3, -0.3, 511.4, -511.4, 100.25, -300.75, 37.6, -68.2, 236.1, -126.4,
    17.7, -5.2, 3.3, -2.4, 1.2, -0.7, 455.5, -401.3, 201.9, -77.7,
    0.3, 0.3, -40.6, -40.6, 23.4, 23.4, 5.7, 5.7, -250.2, -250.2,
    300.6, 300.6, -9.4, -9.4, 0.8, 0.8, -3.3, -3.3, 60.1, 60.1};
  int late [CODES] = '{
    0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
    0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
    1, 1, 2, 2, 3, 3, 4, 4, 5, 5,
    6, 6, 7, 7, 8, 8, 9, 10, 11, 11};

  // IDEAL CONVERTER
  // dout = sum of 2*w*d over the ten weights plus d11, a late decision counting as d = 1/2
  function automatic int expected_code(input real vin, input int late_decision);
    real residue = vin;
    real code = 0.0;
    for (int k = 1; k <= 11; k++) begin
      real scale = (k <= 10) ? 2.0 * WEIGHTS[k - 1] : 1.0;
      if (k == late_decision) begin
        code += 0.5 * scale;
      end else if (residue > 0) begin
        code += scale;
        if (k <= 10) residue -= WEIGHTS[k - 1];
      end else if (k <= 10) begin
        residue += WEIGHTS[k - 1];
      end
    end
    return int'($floor(code));
  endfunction

  // CHANNEL MODELS
  int  next_a = 0, next_b = 1;
  real residue_a, residue_b;
  int  late_a, late_b;
  int  queue_index [$];
  int  queue_channel [$];

  task automatic decide(input logic [10:0] select, inout real residue, input int late_decision,
                        inout logic [10:0] bit_p, inout logic [10:0] bit_n);
    for (int j = 0; j < 11; j++) begin
      if (select[10 - j]) begin
        if (j + 1 == late_decision) return;
        if (residue > 0) begin
          bit_p[10 - j] = 1'b1;
          if (j < 10) residue -= WEIGHTS[j];
        end else begin
          bit_n[10 - j] = 1'b1;
          if (j < 10) residue += WEIGHTS[j];
        end
      end
    end
  endtask

  always @(negedge track_a) if (rst_n && next_a < CODES) begin
    residue_a = inputs[next_a];
    late_a = late[next_a];
    queue_index.push_back(next_a);
    queue_channel.push_back(0);
    next_a += 2;
  end

  always @(negedge track_b) if (rst_n && next_b < CODES) begin
    residue_b = inputs[next_b];
    late_b = late[next_b];
    queue_index.push_back(next_b);
    queue_channel.push_back(1);
    next_b += 2;
  end

  // decisions come 300 ps after the rising edge, while the selected latch listens
  always @(posedge clk) begin
    #300;
    if (enable_a) decide(select_a, residue_a, late_a, bit_p_a, bit_n_a);
    if (enable_b) decide(select_b, residue_b, late_b, bit_p_b, bit_n_b);
  end

  always @(posedge clear_a or posedge rst_n) if (clear_a) begin bit_p_a = '0; bit_n_a = '0; end
  always @(posedge clear_b or posedge rst_n) if (clear_b) begin bit_p_b = '0; bit_n_b = '0; end

  // CHECKS
  int failures = 0, checked = 0, unknown = 0, timing = 0;
  int index, channel, want;

  always @(negedge clk) if (rst_n) begin
    if ((^{track_a, enable_a, clear_a, select_a, track_b, enable_b, clear_b, select_b, dout, dvalid, dchan}) === 1'bx)
      unknown++;
  end

  // every output to the analog side must hold still across the rising edge
  always @(track_a or enable_a or clear_a or select_a or track_b or enable_b or clear_b or select_b)
    if (rst_n && clk) timing++;

  // a channel's enable and its one-hot pointer must agree, and it never compares while tracking
  always @(posedge clk) if (rst_n) begin
    if (enable_a !== ($countones(select_a) == 1) || enable_b !== ($countones(select_b) == 1)) failures++;
    if ((enable_a && track_a) || (enable_b && track_b)) failures++;
  end

  always @(negedge clk) if (dvalid && queue_index.size() > 0 && !(checked == 0 && dchan !== 1'(queue_channel[0]))) begin
    index = queue_index.pop_front();
    channel = queue_channel.pop_front();
    want = expected_code(inputs[index], late[index]);
    checked++;
    if (dout !== want[9:0] || dchan !== channel[0]) begin
      failures++;
      $display("miss: input %0.2f late %0d: dout %0d channel %0d, expected %0d channel %0d",
               inputs[index], late[index], dout, dchan, want, channel);
    end
  end

  initial begin
    bit_p_a = '0; bit_n_a = '0; bit_p_b = '0; bit_n_b = '0;
    #(5 * PERIOD + 700) rst_n = 1'b1;
    #(PERIOD * 16 * (CODES / 2 + 3));
    if (checked != CODES) failures++;
    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $display("timing_errors = %0d", timing);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
