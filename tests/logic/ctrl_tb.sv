// =============================================================================
// ctrl_tb.sv         self-checking testbench of ctrl, loops closed
// =============================================================================
`timescale 1ns / 1ps

module ctrl_tb;

  // ===========================================================================
  // Constants
  // ===========================================================================
  localparam real PI             = 3.14159265358979;
  localparam real F_TARGET       = 3200.0;         // MHz
  localparam real VDD            = 1.2;
  localparam real INJ_LOW        = 0.3;            // V, injector starts
  localparam real INJ_SPAN       = 0.6;            // V, injector full at INJ_LOW + INJ_SPAN
  localparam real PRESET_STEP    = 0.095;          // 1 - exp(-10 ns / 100 ns)
  localparam real LOOP_P         = 3.2;            // MHz per unit of detector output
  localparam real LOOP_I         = 0.16;           // MHz per unit, each REF cycle
  localparam real PHASE_10PS     = 10.0 / 312.5;   // carrier cycles
  localparam int  COLD_LIMIT     = 6000;           // 60 us
  localparam real BAND_SLACK     = 6.25;           // MHz, two counts of an M = 64 reading
  localparam real GAIN_SLACK     = 6.25;           // MHz, reading error plus one count
  localparam real GAIN_TOLERANCE = 3.125;          // MHz, CAL's reading error
  localparam int  CYCLE_LIMIT    = 400000;         // whole bench, 4 ms

  typedef enum int {
    ST_START = 0, ST_BAND = 1, ST_CAL = 2, ST_REBAND = 3, ST_FINE = 4, ST_TRACK = 5,
    ST_STBY_FINE = 6, ST_STBY_HOLD = 7, ST_WAKE = 8
  } state_code_t;

  // ===========================================================================
  // Device under test
  // ===========================================================================
  logic       ref_clk  = 1'b0;
  logic       rst_n    = 1'b0;
  logic [3:0] cnt      = 4'd0;
  logic       stby_req = 1'b0;
  logic [3:0] addr     = 4'd0;
  logic [7:0] wdata    = 8'd0;
  logic       we       = 1'b0;
  logic [7:0] rdata;
  logic [4:0] b, d;
  logic [5:0] f;
  logic [1:0] g;
  logic       pre, en_bias, en_osc, en_inj, en_div, en_pump, en_out, lock, cal_fail;

  ctrl dut (.*);

  wire [3:0] state = dut.state;

  // REF, stoppable
  bit ref_run = 1'b1;
  always begin
    #5;
    if (ref_run) ref_clk = ~ref_clk;
  end

  // ===========================================================================
  // Random numbers (xorshift, fixed seed)
  // ===========================================================================
  logic [31:0] seed = 32'h1234_5678;

  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return real'(seed) / 4294967296.0;
  endfunction

  // ===========================================================================
  // Oscillator and counter model
  // ===========================================================================
  // case parameters
  real f_top, bank_alpha, bank_shift;
  real gain_max, theta0, theta1, theta_step;
  real count_phase, count_noise;
  real drift_mhz, slip_mhz;
  bit  dither, loop_open, line_dead;
  int  osc_start;                         // REF cycles from en_osc to a running tank

  // state
  real phase, freq, v, v_int;
  int  osc_age, div_age, cycle;
  real phase_error;
  int  settled_since;

  function automatic real bank_mhz(input int code);
    return f_top / $sqrt(1.0 + bank_alpha * code) + bank_shift;
  endfunction

  function automatic real theta_deg(input int code);
    return (code == 0) ? theta0 : theta0 - theta1 - (code - 1) * theta_step;
  endfunction

  // gain in MHz/V of the loop's sign
  function automatic real gain_mhz(input int code);
    if (line_dead && code != 0) return 0.0;
    return gain_max * $sin(theta_deg(code) * PI / 180.0);
  endfunction

  function automatic real inject(input real vc);
    real u;
    u = vc - INJ_LOW;
    if (u < 0.0) u = 0.0;
    if (u > INJ_SPAN) u = INJ_SPAN;
    return u;
  endfunction

  function automatic real preset_v(input int code);
    return VDD * code / 64.0;
  endfunction

  function automatic real osc_mhz(input int band, input int delay, input real vc, input bit inj);
    return bank_mhz(band) + (inj ? gain_mhz(delay) * inject(vc) : 0.0) + drift_mhz + slip_mhz;
  endfunction

  // span f(63) - f(0) of a delay code, as CAL measures it
  function automatic real span_mhz(input int code);
    return gain_mhz(code) * (inject(preset_v(63)) - inject(preset_v(0)));
  endfunction

  function automatic real wrap(input real x);
    return x - $floor(x + 0.5);
  endfunction

  bit running, counting;
  assign running  = en_bias && en_osc && osc_age >= osc_start;
  assign counting = running && en_div && div_age >= 2;

  // count capture at REF fall, settled 1.7 ns later
  always @(negedge ref_clk) begin
    int total;
    if (running) phase += freq * 0.005;
    if (counting) begin
      total = int'($floor(phase / 2.0 + count_phase + count_noise * (2.0 * uniform() - 1.0)));
      if (dither && uniform() < 0.5) total += 1;
      cnt <= #1.7 total[3:0];
    end
  end

  // detector, pump and filter at REF rise
  // The pump's correction is scaled by the gain's size, so every case has about
  // the same loop bandwidth, and its sign follows the gain's.
  always @(posedge ref_clk) begin
    real gain, size, error;
    cycle++;
    if (running) phase += freq * 0.005;
    gain = gain_mhz(d);
    size = (gain < 0.0) ? -gain : gain;
    if (size < 1.0) size = 1.0;

    if (pre) begin
      v     += (preset_v(f) - v) * PRESET_STEP;
      v_int  = v;
    end else if (en_pump && running && en_inj && !loop_open) begin
      error = $sin(2.0 * PI * phase);
      v_int += LOOP_I * error / size;
      v      = v_int + LOOP_P * error / size;
    end
    if (v < 0.0) v = 0.0;
    if (v > VDD) v = VDD;
    if (v_int < 0.0) v_int = 0.0;
    if (v_int > VDD) v_int = VDD;

    // a positive gain locks on the falling zero crossing, a negative one on the rising
    phase_error = wrap(phase - ((gain >= 0.0) ? 0.5 : 0.0));
    if (state != ST_TRACK || !running
        || phase_error > PHASE_10PS || phase_error < -PHASE_10PS)
      settled_since = cycle;

    // blocks starting up
    if (en_bias && en_osc) begin
      if (osc_age == 0) phase = 32.0 * uniform();
      osc_age++;
    end else
      osc_age = 0;
    div_age = (en_div && running) ? div_age + 1 : 0;

    freq = osc_mhz(b, d, v, en_inj);
  end

  // ===========================================================================
  // Checks
  // ===========================================================================
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) failures++;
    $display("%s %-26s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic stop_bench();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // A case that never reaches its state stops the bench as a failure.
  int bench_cycles = 0;
  always @(posedge ref_clk) begin
    bench_cycles++;
    if (bench_cycles == CYCLE_LIMIT) begin
      check(1'b0, "cycle_limit", $sformatf("bench stopped at %0d REF cycles", CYCLE_LIMIT));
      stop_bench();
    end
  end

  // invariants, every cycle
  int  lock_errors = 0, pump_errors = 0, standby_errors = 0;
  int  state_last = ST_START;
  bit  in_reset;

  always @(posedge ref_clk) begin
    if (!in_reset) begin
      if (lock && state != ST_TRACK) lock_errors++;
      if (en_pump && state != ST_TRACK && state_last != ST_TRACK) pump_errors++;
      if (state == ST_STBY_FINE && state_last != ST_STBY_FINE && state_last != ST_TRACK)
        standby_errors++;
    end
    state_last = state;
  end

  // states visited, and REF cycles spent in each, since the last reset
  bit [15:0] visited;
  int        dwell [16];
  always @(posedge ref_clk) begin
    visited[state] = 1'b1;
    dwell[state]++;
  end

  // ===========================================================================
  // Bus
  // ===========================================================================
  task automatic reg_write(input logic [3:0] a, input logic [7:0] data);
    @(negedge ref_clk);
    addr  = a;
    wdata = data;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [7:0] data);
    @(negedge ref_clk);
    addr = a;
    @(negedge ref_clk);
    data = rdata;
  endtask

  // ===========================================================================
  // Case setup
  // ===========================================================================
  task automatic corner(input string name);
    bank_alpha  = 0.009;
    bank_shift  = 0.0;
    count_phase = 0.13;
    count_noise = 0.05;
    drift_mhz   = 0.0;
    slip_mhz    = 0.0;
    dither      = 1'b0;
    loop_open   = 1'b0;
    line_dead   = 1'b0;
    osc_start   = 30;
    if (name == "slow") begin
      f_top = 3330.0; gain_max = 50.0; theta0 = 71.0;  theta1 = 30.0; theta_step = 15.0;
    end else if (name == "fast") begin
      f_top = 3450.0; gain_max = 95.0; theta0 = 127.0; theta1 = 20.0; theta_step = 21.0;
    end else begin
      f_top = 3390.0; gain_max = 70.0; theta0 = 99.0;  theta1 = 25.0; theta_step = 17.5;
    end
  endtask

  task automatic apply_reset();
    in_reset = 1'b1;
    rst_n    = 1'b0;
    stby_req = 1'b0;
    we       = 1'b0;
    repeat (3) @(posedge ref_clk);
    phase = 0.0;
    v     = 0.0;
    v_int = 0.0;
    freq  = 0.0;
    visited = '0;
    foreach (dwell[k]) dwell[k] = 0;
    settled_since = 0;
    @(negedge ref_clk);
    rst_n    = 1'b1;
    in_reset = 1'b0;
    cycle    = 0;
  endtask

  // cycles to lock, -1 without lock
  task automatic wait_lock(input int limit, output int at);
    int start;
    start = cycle;
    at = -1;
    while (cycle - start < limit) begin
      @(posedge ref_clk);
      if (lock) begin
        at = cycle - start;
        break;
      end
    end
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // the bank code nearest the target at delay code d, vctrl at the preset of f = 32
  function automatic real band_error(input int band, input int delay);
    real e;
    e = osc_mhz(band, delay, preset_v(32), 1'b1) - F_TARGET;
    return (e < 0.0) ? -e : e;
  endfunction

  function automatic real best_band_error(input int delay);
    real e, best;
    best = 1.0e9;
    for (int k = 0; k < 32; k++) begin
      e = band_error(k, delay);
      if (e < best) best = e;
    end
    return best;
  endfunction

  // spans by delay code, the best, and the shortest path near the best
  real span_table [32];
  real span_best;
  int  span_shortest;

  task automatic spans();
    span_best = -1.0e9;
    for (int k = 0; k < 32; k++) begin
      span_table[k] = span_mhz(k);
      if (span_table[k] > span_best) span_best = span_table[k];
    end
    span_shortest = 31;
    for (int k = 31; k >= 0; k--)
      if (span_table[k] >= span_best - GAIN_TOLERANCE) span_shortest = k;
  endtask

  // the filter code nearest the target with b and d held
  function automatic real fine_error(input int code);
    real e;
    e = osc_mhz(b, d, preset_v(code), 1'b1) - F_TARGET;
    return (e < 0.0) ? -e : e;
  endfunction

  function automatic real best_fine_error();
    real best;
    best = 1.0e9;
    for (int k = 0; k < 64; k++)
      if (fine_error(k) < best) best = fine_error(k);
    return best;
  endfunction

  // ===========================================================================
  // Cases
  // ===========================================================================
  task automatic cold_start_case(input string name);
    int at;
    corner(name);
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    run(300);
    check(at >= 0, {"cold_start_", name},
          $sformatf("lock flag at %0d cycles: START %0d, BAND %0d, CAL %0d, BAND %0d, FINE %0d",
                    at, dwell[ST_START], dwell[ST_BAND], dwell[ST_CAL], dwell[ST_REBAND],
                    dwell[ST_FINE]));
    check(settled_since <= COLD_LIMIT && lock, {"phase_10ps_", name},
          $sformatf("within 10 ps from cycle %0d (limit %0d)", settled_since, COLD_LIMIT));
    check(visited[ST_REBAND] && visited[ST_CAL], {"band_again_", name},
          "BAND ran again after CAL");
    check(band_error(b, d) <= best_band_error(d) + BAND_SLACK, {"band_nearest_", name},
          $sformatf("b = %0d error %.2f MHz, nearest %.2f MHz", b, band_error(b, d),
                    best_band_error(d)));
    spans();
    check(!cal_fail && span_table[d] >= span_best - GAIN_SLACK && d <= span_shortest + 2,
          {"delay_kept_", name},
          $sformatf("d = %0d span %.1f MHz, best %.1f MHz, shortest path within %.3f MHz: %0d",
                    d, span_table[d], span_best, GAIN_TOLERANCE, span_shortest));
  endtask

  // enables in order, each after its start count
  task automatic start_order_case();
    int t_bias, t_osc, t_path, t_band;
    corner("tt");
    apply_reset();
    t_bias = -1; t_osc = -1; t_path = -1; t_band = -1;
    while (cycle < 400 && t_band < 0) begin
      @(posedge ref_clk);
      if (en_bias && t_bias < 0) t_bias = cycle;
      if (en_osc && t_osc < 0) t_osc = cycle;
      if (en_inj && en_div && en_out && t_path < 0) t_path = cycle;
      if (state == ST_BAND && t_band < 0) t_band = cycle;
    end
    check(t_bias >= 18 && t_osc - t_bias >= 16 && t_path - t_osc >= 64 && t_band - t_path >= 16
          && !en_pump && pre, "start_order",
          $sformatf("en_bias %0d, en_osc %0d, path %0d, BAND %0d", t_bias, t_osc, t_path, t_band));
  endtask

  // gain peak between codes, several counter phases
  task automatic peak_case(input real peak, input real count_offset, input real step,
                           input real span);
    real best_distance, distance, period;
    corner("tt");
    gain_max    = span / INJ_SPAN;
    theta_step  = step;
    period      = 360.0 / step;
    theta1      = 30.0;
    count_phase = count_offset;
    // the peak where theta = 90, with code 0 well below it
    theta0 = 90.0 + theta1 + (peak - 1.0) * theta_step;
    while ($sin(theta0 * PI / 180.0) > 0.7) begin
      theta1 += 45.0;
      theta0 += 45.0;
    end
    apply_reset();
    while (!visited[ST_REBAND] && cycle < COLD_LIMIT) @(posedge ref_clk);
    run(2);
    best_distance = 99.0;
    for (int k = -2; k <= 2; k++) begin
      distance = d - (peak + k * period);
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) best_distance = distance;
    end
    check(visited[ST_REBAND] && !cal_fail && best_distance <= 1.5,
          $sformatf("peak_%.2f_phase_%.2f_step_%.1f", peak, count_offset, step),
          $sformatf("d = %0d, %.2f codes from a peak", d, best_distance));
  endtask

  // first line peak near code 1, code 0 outside the reading error
  task automatic first_peak_case(input real peak, input real step);
    int at;
    corner("tt");
    gain_max   = 40.0 / INJ_SPAN;
    theta_step = step;
    theta1     = 25.0;
    theta0     = 90.0 + theta1 + (peak - 1.0) * theta_step;
    apply_reset();
    while (!visited[ST_REBAND] && cycle < COLD_LIMIT) @(posedge ref_clk);
    run(2);
    spans();
    check(!cal_fail && d <= span_shortest + 2 && span_table[d] >= span_best - GAIN_SLACK,
          $sformatf("first_peak_%.1f_step_%.1f", peak, step),
          $sformatf("d = %0d span %.1f MHz, best %.1f MHz, code 0 %.1f MHz, shortest %0d",
                    d, span_table[d], span_best, span_table[0], span_shortest));
  endtask

  // bank offset across one step
  task automatic offset_case(input real shift);
    int at;
    corner("tt");
    bank_shift = shift;
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    check(at >= 0 && band_error(b, d) <= best_band_error(d) + BAND_SLACK,
          $sformatf("band_offset_%.1f", shift),
          $sformatf("b = %0d error %.2f MHz, nearest %.2f MHz, lock at %0d", b,
                    band_error(b, d), best_band_error(d), at));
  endtask

  // slow slip declared
  task automatic slip_case();
    int at, held, lost;
    corner("tt");
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    held = 0;
    repeat (2000) begin
      @(posedge ref_clk);
      if (lock) held++;
    end
    check(at >= 0 && held == 2000, "lock_held", $sformatf("held %0d of 2000 cycles", held));

    // 1.3 counts in 128 cycles with the pump dead
    loop_open = 1'b1;
    slip_mhz  = 1.3 / 128.0 * 200.0;
    lost = -1;
    for (int k = 0; k < 1000; k++) begin
      @(posedge ref_clk);
      if (!lock) begin
        lost = k;
        break;
      end
    end
    run(2);
    check(lost >= 0 && lost <= 400 && state == ST_BAND, "slip_declared",
          $sformatf("loss of lock %0d cycles into the slip", lost));

    loop_open = 1'b0;
    slip_mhz  = 0.0;
    wait_lock(COLD_LIMIT, at);
    check(at >= 0, "slip_relock", $sformatf("lock again after %0d cycles", at));
  endtask

  // drift before standby, held codes, wake
  task automatic standby_case();
    int at, f_before, f_stored, wake_at, errors;
    corner("tt");
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    run(200);
    f_before = f;

    drift_mhz = 5.0;
    run(1000);
    stby_req = 1'b1;
    while (state != ST_STBY_HOLD && cycle < 20000) @(posedge ref_clk);
    run(4);
    f_stored = f;
    check(fine_error(f_stored) <= best_fine_error() + 1.6 && f_stored != f_before,
          "standby_fine",
          $sformatf("f %0d -> %0d, error %.2f MHz, best %.2f MHz", f_before, f_stored,
                    fine_error(f_stored), best_fine_error()));

    errors = 0;
    repeat (3000) begin
      @(posedge ref_clk);
      if (!(en_bias && !en_osc && !en_inj && !en_div && !en_pump && !en_out && pre && !lock))
        errors++;
      if (f != f_stored) errors++;
    end
    check(errors == 0, "standby_held", $sformatf("%0d cycles out of the standby setting", errors));

    stby_req = 1'b0;
    wake_at  = cycle;
    errors   = 0;
    while (state != ST_TRACK && cycle - wake_at < 1000) begin
      @(posedge ref_clk);
      if (en_osc && !en_bias) errors++;
      if ((en_inj || en_div || en_out) && cycle - wake_at < 2 + 64) errors++;
      if (!pre && state != ST_TRACK) errors++;
    end
    check(errors == 0 && state == ST_TRACK, "wake_order",
          $sformatf("TRACK %0d cycles after the wake request", cycle - wake_at));
    wait_lock(COLD_LIMIT, at);
    run(100);
    check(settled_since - wake_at <= 200, "relock_2us",
          $sformatf("within 10 ps %0d cycles after the wake request", settled_since - wake_at));
  endtask

  // a delay line that passes nothing and a gain of the other sign at code 0
  task automatic negative_gain_case();
    int at;
    corner("tt");
    line_dead = 1'b1;
    theta0    = 250.0;
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    run(300);
    check(cal_fail && d == 0 && at >= 0 && settled_since <= COLD_LIMIT, "cal_fail_negative",
          $sformatf("cal_fail %0d, d = %0d, gain %.1f MHz/V, lock at %0d, within 10 ps from %0d",
                    cal_fail, d, gain_mhz(0), at, settled_since));
  endtask

  // oscillator that never starts
  task automatic dead_oscillator_case();
    logic [7:0] status;
    int at, locks, starts;
    corner("tt");
    osc_start = 1 << 30;
    apply_reset();
    locks  = 0;
    starts = 0;
    for (int k = 0; k < 3000; k++) begin
      @(posedge ref_clk);
      if (lock) locks++;
      if (state == ST_START && state_last != ST_START) starts++;
    end
    reg_read(4'hd, status);
    check(locks == 0 && starts >= 2 && status[6] && !visited[ST_CAL], "no_count",
          $sformatf("%0d cycles of lock, START %0d times, status 0x%02h", locks, starts, status));

    osc_start = 30;
    wait_lock(COLD_LIMIT, at);
    reg_read(4'hd, status);
    check(at >= 0 && !status[6], "no_count_recovers",
          $sformatf("lock at %0d once the oscillator runs, status 0x%02h", at, status));
  endtask

  // the nearest band at the top end of the bank, code 0, which the search's tries miss
  task automatic top_band_case();
    int at;
    corner("tt");
    bank_shift = F_TARGET + 3.0 - (bank_mhz(0) + gain_mhz(0) * inject(preset_v(32)));
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    check(at >= 0 && b == 0, "band_top_end",
          $sformatf("b = %0d error %.2f MHz, lock at %0d", b, band_error(b, d), at));
  endtask

  // an unknown state goes to START
  task automatic unknown_state_case();
    int at;
    corner("tt");
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    // the monitor rests while the state is forced
    @(negedge ref_clk);
    in_reset = 1'b1;
    force dut.state = 4'hc;
    @(negedge ref_clk);
    release dut.state;
    @(posedge ref_clk);
    run(2);
    in_reset = 1'b0;
    check(state == ST_START && !en_osc && !lock, "unknown_state",
          $sformatf("state %0d after an unknown state", state));

    // an unknown step of CAL starts CAL again
    while (state != ST_CAL) @(posedge ref_clk);
    run(400);
    @(negedge ref_clk);
    force dut.phase = 4'd15;
    @(negedge ref_clk);
    release dut.phase;
    run(4);
    check(state == ST_CAL && dut.phase == 3'd1 && f == 0, "unknown_cal_step",
          $sformatf("CAL step %0d, f = %0d", dut.phase, f));
    wait_lock(COLD_LIMIT, at);
    check(at >= 0, "unknown_cal_lock", $sformatf("lock at %0d", at));
  endtask

  // every gain below the floor
  task automatic cal_fail_case();
    int at;
    corner("tt");
    gain_max = 4.0;

    // a band within reach of the weak tuning, offset from the unshifted table
    bank_shift = 0.0;
    bank_shift = F_TARGET - (bank_mhz(15) + gain_mhz(0) * inject(preset_v(32)));
    apply_reset();
    wait_lock(2 * COLD_LIMIT, at);
    check(cal_fail && d == 0 && at >= 0, "cal_fail",
          $sformatf("cal_fail %0d, d = %0d, lock at %0d", cal_fail, d, at));
  endtask

  // count dithering by one while parked
  task automatic dither_case();
    int at, held;
    corner("tt");
    dither = 1'b1;
    apply_reset();
    wait_lock(COLD_LIMIT, at);
    held = 0;
    repeat (3000) begin
      @(posedge ref_clk);
      if (lock) held++;
    end
    check(at >= 0 && held == 3000, "dither_lock",
          $sformatf("lock at %0d, held %0d of 3000 cycles", at, held));
  endtask

  // reset released with REF stopped
  task automatic ref_stopped_case();
    int errors, t_bias;
    corner("tt");
    ref_run = 1'b0;
    #20;
    in_reset = 1'b1;
    rst_n = 1'b0;
    #20;
    errors = 0;
    if (en_bias || en_osc || en_inj || en_div || en_pump || en_out || lock) errors++;
    rst_n = 1'b1;
    in_reset = 1'b0;
    #200;
    if (en_bias || en_osc || en_inj || en_div || en_pump || en_out || lock) errors++;
    check(errors == 0, "ref_stopped_reset", "enables and lock low with REF stopped");

    visited = '0;
    cycle   = 0;
    ref_run = 1'b1;
    t_bias  = -1;
    while (cycle < 200 && t_bias < 0) begin
      @(posedge ref_clk);
      if (en_bias) t_bias = cycle;
    end
    check(t_bias >= 17 && visited[ST_START], "ref_starts",
          $sformatf("START ran, en_bias at REF edge %0d", t_bias));
  endtask

  // register block, overrides, open loop, restart, enable, watchdog
  task automatic register_case();
    logic [7:0] value;
    logic [7:0] defaults [0:13];
    int at, errors;
    corner("tt");
    apply_reset();
    run(4);
    defaults = '{8'h01, 8'h00, 8'd16, 8'd0, 8'd32, 8'd1, 8'd16, 8'd64, 8'd16, 8'd50,
                 8'd8, 8'd32, 8'd4, 8'h00};
    errors = 0;
    for (int a = 0; a < 13; a++) begin
      reg_read(4'(a), value);
      if (value != defaults[a]) begin
        errors++;
        $display("     register %0d reads %0d, reset %0d", a, value, defaults[a]);
      end
    end
    check(errors == 0, "register_defaults", $sformatf("%0d registers off their reset", errors));

    errors = 0;
    for (int a = 5; a <= 12; a++) begin
      reg_write(4'(a), 8'(a + 1));
      reg_read(4'(a), value);
      if (value != ((a == 5) ? 8'((a + 1) & 3) : 8'(a + 1))) errors++;
    end
    for (int a = 5; a <= 12; a++) reg_write(4'(a), defaults[a]);
    reg_read(4'hf, value);
    if (value != 8'h00) errors++;
    for (int a = 13; a <= 15; a++) reg_write(4'(a), 8'hff);
    for (int a = 5; a <= 12; a++) begin
      reg_read(4'(a), value);
      if (value != defaults[a]) errors++;
    end
    check(errors == 0, "register_write", $sformatf("%0d registers did not hold a write", errors));

    wait_lock(COLD_LIMIT, at);
    reg_read(4'hd, value);
    errors = (value[3:0] == 4'(ST_TRACK) && value[4] && !value[5]) ? 0 : 1;
    reg_read(4'he, value);
    if (value < 8'd16) errors++;
    check(errors == 0, "register_status", $sformatf("gain register %0d", value));

    // overrides
    reg_write(4'h2, 8'd5);
    reg_write(4'h3, 8'd9);
    reg_write(4'h4, 8'd40);
    reg_write(4'h1, 8'h07);
    run(3);
    errors = (b == 5 && d == 9 && f == 40) ? 0 : 1;
    reg_read(4'h2, value);
    if (value != 8'd5) errors++;
    reg_write(4'h1, 8'h00);
    run(3);
    check(errors == 0 && b != 5, "overrides", $sformatf("b %0d d %0d f %0d after release", b, d, f));

    // open loop holds the preset and the pump off
    wait_lock(COLD_LIMIT, at);
    reg_write(4'h1, 8'h08);
    run(2);
    errors = 0;
    repeat (600) begin
      @(posedge ref_clk);
      if (state == ST_TRACK && (!pre || en_pump)) errors++;
    end
    run(2);
    check(errors == 0 && pre && !en_pump, "open_loop", $sformatf("%0d cycles not held", errors));
    reg_write(4'h1, 8'h00);

    // standby by register, withdrawn before the hold
    wait_lock(COLD_LIMIT, at);
    reg_write(4'h0, 8'h03);
    while (state != ST_STBY_FINE) @(posedge ref_clk);
    reg_write(4'h0, 8'h01);
    while (state == ST_STBY_FINE) @(posedge ref_clk);
    check(state == ST_TRACK, "standby_withdrawn", "TRACK again without a hold");

    // restart and disable
    wait_lock(COLD_LIMIT, at);
    reg_write(4'h0, 8'h05);
    run(3);
    errors = (state == ST_START && !en_osc) ? 0 : 1;
    reg_write(4'h0, 8'h00);
    run(100);
    if (en_bias || state != ST_START) errors++;
    reg_write(4'h0, 8'h01);
    wait_lock(COLD_LIMIT, at);
    check(errors == 0 && at >= 0, "restart_enable", $sformatf("lock again at %0d", at));

    // watchdog, a count that never holds
    reg_write(4'hb, 8'd40);
    reg_write(4'h0, 8'h05);
    count_noise = 3.0;
    while (state != ST_START) @(posedge ref_clk);
    at = cycle;
    while (state != ST_TRACK && cycle - at < 20000) @(posedge ref_clk);
    at = cycle;
    while (state == ST_TRACK && cycle - at < 5000) @(posedge ref_clk);
    check(state == ST_BAND && cycle - at >= 40 * 32 && cycle - at <= 40 * 32 + 4, "watchdog",
          $sformatf("TRACK left for BAND after %0d cycles", cycle - at));
    count_noise = 0.05;
    reg_write(4'hb, 8'd32);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================
  initial begin
    corner("tt");
    in_reset = 1'b1;

    ref_stopped_case();
    start_order_case();
    cold_start_case("tt");
    cold_start_case("slow");
    cold_start_case("fast");

    peak_case(2.5, 0.13, 22.5, 35.0);
    peak_case(9.5, 0.13, 22.5, 35.0);
    peak_case(14.25, 0.61, 22.5, 35.0);
    peak_case(21.0, 0.61, 22.5, 35.0);
    peak_case(26.75, 0.37, 22.5, 35.0);
    peak_case(29.5, 0.88, 22.5, 35.0);
    peak_case(12.75, 0.88, 22.5, 35.0);
    peak_case(6.0, 0.37, 22.5, 35.0);
    peak_case(29.0, 0.21, 12.0, 80.0);
    peak_case(4.5, 0.74, 12.0, 80.0);

    first_peak_case(1.0, 22.5);
    first_peak_case(2.5, 22.5);
    first_peak_case(3.0, 12.0);
    first_peak_case(6.5, 22.5);

    for (int k = 0; k < 6; k++) offset_case(k * 14.4 / 6.0);

    slip_case();
    standby_case();
    cal_fail_case();
    negative_gain_case();
    dead_oscillator_case();
    top_band_case();
    unknown_state_case();
    dither_case();
    register_case();

    check(lock_errors + pump_errors + standby_errors == 0, "invariants",
          $sformatf("lock outside TRACK %0d, pump %0d, standby entry %0d",
                    lock_errors, pump_errors, standby_errors));

    stop_bench();
  end

endmodule
