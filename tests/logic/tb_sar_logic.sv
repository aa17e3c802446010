// Self-checking bench of the SAR sequencer around an ideal monotonic-switching converter.
`timescale 1ps/1ps

module tb_sar_logic;

  localparam int PERIOD = 2500;
  localparam int CODES = 12;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [9:0] bit_p_a, bit_n_a, bit_p_b, bit_n_b;
  logic track_a, enable_a, clear_a, track_b, enable_b, clear_b;
  logic [9:0] select_a, select_b, dout;
  logic dvalid, dchan;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // TEST INPUTS
  // Differential input in LSB and the decision (1..10) that comes too late, 0 for none.
  real inputs [CODES] = '{0.5, -0.5, 511.5, -511.5, 100.25, -300.75, 3.5, 0.1, -0.1, 255.5, 37.0, -1.5};
  int  late   [CODES] = '{0, 0, 0, 0, 0, 0, 1, 1, 2, 0, 5, 10};

  // IDEAL CONVERTER
  function automatic int expected_code(input real vin, input int late_decision);
    real residue = vin;
    int code = 0;
    for (int k = 1; k <= 10; k++) begin
      int weight = 512 >> (k - 1);
      if (k == late_decision) begin
        code += weight / 2;
      end else if (residue > 0) begin
        code += weight;
        if (k < 10) residue -= 256.0 / (1 << (k - 1));
      end else if (k < 10) begin
        residue += 256.0 / (1 << (k - 1));
      end
    end
    return code;
  endfunction

  // CHANNEL MODELS
  int  next_a = 0, next_b = 1;
  real residue_a, residue_b;
  int  late_a, late_b;
  int  queue_index [$];
  int  queue_channel [$];

  task automatic decide(input logic [9:0] select, inout real residue, input int late_decision,
                        inout logic [9:0] bit_p, inout logic [9:0] bit_n);
    for (int j = 0; j < 10; j++) begin
      if (select[9 - j]) begin
        if (j + 1 == late_decision) return;
        if (residue > 0) begin
          bit_p[9 - j] = 1'b1;
          if (j < 9) residue -= 256.0 / (1 << j);
        end else begin
          bit_n[9 - j] = 1'b1;
          if (j < 9) residue += 256.0 / (1 << j);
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

  always @(posedge clk) begin
    #300;
    if (enable_a) decide(select_a, residue_a, late_a, bit_p_a, bit_n_a);
    if (enable_b) decide(select_b, residue_b, late_b, bit_p_b, bit_n_b);
  end

  always @(posedge clear_a or posedge rst_n) if (clear_a) begin bit_p_a = '0; bit_n_a = '0; end
  always @(posedge clear_b or posedge rst_n) if (clear_b) begin bit_p_b = '0; bit_n_b = '0; end

  // CHECKS
  int failures = 0, checked = 0, unknown = 0;

  always @(negedge clk) if (rst_n) begin
    if ((^{track_a, enable_a, clear_a, select_a, track_b, enable_b, clear_b, select_b, dout, dvalid, dchan}) === 1'bx)
      unknown++;
  end

  int index, channel, want;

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
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
