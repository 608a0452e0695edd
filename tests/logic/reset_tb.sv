// =============================================================================
// reset_tb.sv        reset from an unknown start, 4-state
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUTS = 14;

  // ===========================================================================
  // Two controllers: REF stopped, REF running
  // ===========================================================================
  logic       clk_stopped = 1'b0;
  logic       clk_running = 1'b0;
  logic       rst_stopped_n, rst_running_n;
  logic [3:0] cnt_stopped, cnt_running;
  logic       stby_req;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;

  logic [7:0] rdata [2];
  logic [4:0] b [2], d [2];
  logic [5:0] f [2];
  logic [1:0] g [2];
  logic       pre [2], en_bias [2], en_osc [2], en_inj [2], en_div [2], en_pump [2];
  logic       en_out [2], lock [2], cal_fail [2];

  ctrl stopped (
    .ref_clk(clk_stopped), .rst_n(rst_stopped_n), .cnt(cnt_stopped), .stby_req, .addr,
    .wdata, .we, .rdata(rdata[0]), .b(b[0]), .d(d[0]), .f(f[0]), .g(g[0]), .pre(pre[0]),
    .en_bias(en_bias[0]), .en_osc(en_osc[0]), .en_inj(en_inj[0]), .en_div(en_div[0]),
    .en_pump(en_pump[0]), .en_out(en_out[0]), .lock(lock[0]), .cal_fail(cal_fail[0]));

  ctrl running (
    .ref_clk(clk_running), .rst_n(rst_running_n), .cnt(cnt_running), .stby_req, .addr,
    .wdata, .we, .rdata(rdata[1]), .b(b[1]), .d(d[1]), .f(f[1]), .g(g[1]), .pre(pre[1]),
    .en_bias(en_bias[1]), .en_osc(en_osc[1]), .en_inj(en_inj[1]), .en_div(en_div[1]),
    .en_pump(en_pump[1]), .en_out(en_out[1]), .lock(lock[1]), .cal_fail(cal_fail[1]));

  always #5 clk_running = ~clk_running;

  // ===========================================================================
  // Unknown bits by output
  // ===========================================================================
  string names [OUTPUTS] = '{"rdata", "b", "d", "f", "g", "pre", "en_bias", "en_osc",
                             "en_inj", "en_div", "en_pump", "en_out", "lock", "cal_fail"};
  bit    unknown [2][OUTPUTS];
  int    enables_high = 0;

  task automatic sample(input int k);
    bit now [OUTPUTS];
    now = '{$isunknown(rdata[k]), $isunknown(b[k]), $isunknown(d[k]), $isunknown(f[k]),
            $isunknown(g[k]), $isunknown(pre[k]), $isunknown(en_bias[k]),
            $isunknown(en_osc[k]), $isunknown(en_inj[k]), $isunknown(en_div[k]),
            $isunknown(en_pump[k]), $isunknown(en_out[k]), $isunknown(lock[k]),
            $isunknown(cal_fail[k])};
    for (int i = 0; i < OUTPUTS; i++) unknown[k][i] |= now[i];
  endtask

  // enables and lock must be low while reset is asserted
  task automatic sample_in_reset(input int k);
    sample(k);
    if (en_bias[k] !== 1'b0 || en_osc[k] !== 1'b0 || en_inj[k] !== 1'b0
        || en_div[k] !== 1'b0 || en_pump[k] !== 1'b0 || en_out[k] !== 1'b0
        || lock[k] !== 1'b0)
      enables_high++;
  endtask

  // a count advancing by one each REF cycle, changing after REF fall
  always @(negedge clk_running)
    if (rst_running_n === 1'b0 || cnt_running !== 4'bx) cnt_running <= #2 cnt_running + 4'd1;

  // ===========================================================================
  // Run
  // ===========================================================================
  int count;

  initial begin
    // unknown start
    rst_stopped_n = 1'bx;
    rst_running_n = 1'bx;
    cnt_stopped   = 4'bx;
    cnt_running   = 4'bx;
    stby_req      = 1'bx;
    addr          = 4'bx;
    wdata         = 8'bx;
    we            = 1'bx;
    #103;

    // REF stopped, reset at once
    rst_stopped_n = 1'b0;
    cnt_stopped   = 4'd0;
    stby_req      = 1'b0;
    addr          = 4'd0;
    wdata         = 8'd0;
    we            = 1'b0;
    #1 sample_in_reset(0);
    #50 sample_in_reset(0);
    rst_stopped_n = 1'b1;
    #50 sample(0);

    // REF running, reset between edges
    rst_running_n = 1'b0;
    cnt_running   = 4'd0;
    #1 sample_in_reset(1);
    #40 sample_in_reset(1);
    rst_running_n = 1'b1;
    for (int k = 0; k < 400; k++) begin
      @(posedge clk_running);
      #1 sample(1);
    end

    // REF starts on the controller reset while it was stopped
    for (int k = 0; k < 400; k++) begin
      #5 clk_stopped = ~clk_stopped;
      #0 sample(0);
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[0][i] || unknown[1][i]) begin
        count++;
        $display("unknown: %s (REF stopped %0d, running %0d)", names[i], unknown[0][i],
                 unknown[1][i]);
      end
    $display("reset_enables_high = %0d", enables_high);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
