// Ovelta control logic testbench

`timescale 1ns / 10ps

module tb_ovelta_ctrl;

  // Bench signals
  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic cmp_p = 1'b0;
  logic cmp_n = 1'b0;
  logic cmp_valid = 1'b0;
  logic sdone = 1'b0;
  logic [28:0] out;

  ovelta_ctrl dut (.in({clk, rst_n, cmp_p, cmp_n, cmp_valid, sdone}), .out(out));

  // Unpack outputs
  wire       trk    = out[28];
  wire       conv   = out[27];
  wire [5:0] dp     = ~out[26:21];  // plate commands leave active low
  wire [5:0] dn     = ~out[20:15];
  wire       en     = out[14];
  wire       ts     = out[13];
  wire       rst    = out[12];
  wire       s1     = out[11];
  wire       s2a    = out[10];
  wire       s2b    = out[9];
  wire       w1     = out[8];
  wire       w2a    = out[7];
  wire       w2b    = out[6];
  wire [4:0] dout   = out[5:1];
  wire       dvalid = out[0];
  wire       sum_on   = s1 | s2a | s2b;
  wire       write_on = w1 | w2a | w2b;

  // Check counters
  integer passed = 0;
  integer failed = 0;

  task automatic check(input logic ok, input string name);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL at %0.2f ns: %s", $realtime, name);
    end
  endtask

  function automatic logic is_end(input logic [4:0] code);
    is_end = (code == 5'd0) || (code == 5'd31);
  endfunction

  // Pick a message word
  // A ternary of string literals is a padded bit vector, and Icarus returns an
  // empty string from a ternary of string arguments, so this uses if.
  function automatic string pick(input logic c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction

  // Drive clk edges
  // The edge times are taken before the edge, so a monitor woken by an output
  // change in the same time step already sees them.
  realtime t_clk_rise = 0.0;
  realtime t_clk_fall = 0.0;
  integer  k_now = 0;

  task automatic clock_fall;
    t_clk_fall = $realtime;
    k_now = 0;
    clk = 1'b0;
  endtask

  task automatic clock_rise;
    t_clk_rise = $realtime;
    clk = 1'b1;
  endtask

  // Sum handshake model (the FIR cell's sdone)
  // The top switch is open while ts is low and the OTA reset is closed (the
  // cell closes it for the copy once the reset opens). sdone rises sum_delay
  // after the top switch opened and falls 0.5 ns after the write command of
  // C1 is high with every sum command low (the cell's write gate closes only
  // once the sum switches are open); the top switch closing clears it 1 ns
  // later. Where the clk rise or a reset cuts a conversion short, ts and w1
  // move together and sdone pulses for 0.5 ns, as the cell's NOR can: the
  // logic must ignore that pulse.
  real     sum_delay = 15.0;
  realtime t_top_open = 0.0;
  logic    sum_timed = 1'b0;
  wire     top_open = (ts === 1'b0) && (rst === 1'b1);
  wire     sum_open = (w1 === 1'b1) && !(s1 | s2a | s2b);
  logic    write_ready;
  assign #0.5 write_ready = sum_open;

  always @(top_open) begin
    t_top_open = $realtime;
    if (!top_open) sum_timed <= #1.0 1'b0;
  end
  always begin
    wait (top_open);
    #(sum_delay);
    if (top_open && $realtime - t_top_open >= sum_delay) sum_timed = 1'b1;
    wait (!top_open);
  end
  always @(sum_timed or write_ready) sdone = sum_timed & ~write_ready;

  // Comparator model
  // The input is given in LSB on the 0..32 scale, so the expected code is
  // floor(vin) limited to 0..31. The comparator clock fires cmp_delay after en
  // rises or after cmp_valid falls with en high, so only in the clk-low half;
  // cmp_valid falls 3 ns after it rose, or 2 ns after en fell.
  real    vin = 0.0;
  real    cmp_delay = 20.0;
  integer extra_pulses = 0;
  logic   extra_clk_level = 1'b0;
  integer seed = 7;

  function automatic real trial_level(input logic [5:0] code);
    trial_level = 16.0 * code[5] + 8.0 * code[4] + 4.0 * code[3] + 2.0 * code[2] + 1.0 * code[1];
  endfunction

  task automatic fire_comparator;
    logic above;
    above = (vin >= trial_level(dp));

    // Draw a seeded decision for the pulses whose result is not used
    if (!(dp[5] | dp[4] | dp[3] | dp[2] | dp[1] | dp[0]) || dp[0])
      above = $random(seed);
    cmp_n = above;
    cmp_p = ~above;
    #0.5 cmp_valid = 1'b1;
    #0.1;
    if (!en) #1.9;
    else     #2.9;
    cmp_valid = 1'b0;
  endtask

  always begin
    wait (en === 1'b1);
    #(cmp_delay);
    if (en === 1'b1) fire_comparator();
  end

  // Inject pulses with en low
  // In the clk-high half these must change nothing at all; in the clk-low
  // half they come after the end of conversion or before the first clk fall
  // after reset.
  always begin
    wait (extra_pulses > 0 && en === 1'b0 && rst_n === 1'b1 && cmp_valid === 1'b0
          && clk === extra_clk_level);
    #30;
    if (en === 1'b0 && cmp_valid === 1'b0 && clk === extra_clk_level) begin
      fire_comparator();
      extra_pulses--;
    end
  end

  // Reference sequence
  // Expected outputs follow the event table one event at a time, and are
  // compared with the logic 0.2 ns after each event. The empty marks of C1,
  // C2a and C2b decide which sum switches close at clk fall.
  logic       e_trk, e_conv, e_en, e_ts, e_rst, e_s1, e_s2a, e_s2b;
  logic       e_w1, e_w2a, e_w2b, e_dvalid, e_sel, e_live, e_done, e_fresh;
  logic       e_empty1, e_empty2a, e_empty2b;
  logic [5:0] e_dp, e_dn;
  logic [4:0] e_dout, e_code;
  integer     e_k, e_history;
  logic       e_skip;

  function automatic logic [28:0] expected_out;
    expected_out = {e_trk, e_conv, ~e_dp, ~e_dn, e_en, e_ts, e_rst, e_s1, e_s2a, e_s2b,
                    e_w1, e_w2a, e_w2b, e_dout, e_dvalid};
  endfunction

  task automatic compare(input string event_name);
    logic [28:0] want;
    want = expected_out();
    check(out === want, $sformatf("outputs after %s: got %b want %b (trk conv dp dn en ts rst s1 s2a s2b w1 w2a w2b dout dvalid)",
                                  event_name, out, want));
    check(!(conv && trk), "drivers never on while TGs closed");
    check(!(sum_on && ts), "sum switches never closed with the top switch");
    check(!(sum_on && write_on), "sum and write switches never closed together");
    check(!(s2a && s2b) && !(w2a && w2b), "one C2 half at a time");
    check(rst || write_on, "OTA reset open only with the write switches closed");
  endtask

  task automatic reset_reference;
    e_trk = 1; e_ts = 1; e_rst = 1;
    e_conv = 0; e_en = 0; e_s1 = 0; e_s2a = 0; e_s2b = 0;
    e_w1 = 0; e_w2a = 0; e_w2b = 0; e_dvalid = 0; e_fresh = 0; e_dout = 0;
    e_dp = 0; e_dn = 0; e_sel = 0; e_live = 0; e_done = 0; e_code = 0;
    e_empty1 = 1; e_empty2a = 1; e_empty2b = 1;
    e_k = 0; e_history = 0; e_skip = 0;
  endtask

  // Mark the caps of the selected half
  task automatic mark_caps(input logic empty);
    e_empty1 = empty;
    if (e_sel) e_empty2b = empty;
    else       e_empty2a = empty;
  endtask

  initial reset_reference();

  always @(negedge rst_n) begin
    #0.2 reset_reference();
    compare("reset");
  end

  always @(negedge clk) if (rst_n) begin
    #0.2;
    e_live = 1; e_k = 0; e_done = 0; e_skip = 0;
    e_ts = 0; e_en = 0; e_dvalid = e_fresh;
    e_s1 = ~e_empty1;
    e_s2a = ~e_sel & ~e_empty2a;
    e_s2b = e_sel & ~e_empty2b;
    compare("clk fall");
  end

  // Close the cycle at clk rise
  // A conversion that did not reach its end made no copy, so its caps hold
  // the level left by their last sum and are marked empty like a skipped copy.
  always @(posedge clk) if (rst_n) begin
    #0.2;
    if (e_live && !e_done) mark_caps(1'b1);
    e_w1 = 0; e_w2a = 0; e_w2b = 0; e_rst = 1; e_trk = 1;
    e_conv = 0; e_en = 0;
    e_s1 = 0; e_s2a = 0; e_s2b = 0; e_ts = 1;
    if (e_live) e_sel = ~e_sel;
    e_dvalid = 0;
    e_fresh = e_done;
    if (e_done) begin
      e_dout = e_code;
      e_history = is_end(e_code) ? ((e_history < 2) ? e_history + 1 : 2) : 0;
    end
    compare("clk rise");
  end

  // The sdone rise ends the sum and loads the trial code (step 1); its fall
  // turns the drivers on and arms the comparator clock.
  always @(posedge sdone) if (rst_n) begin
    logic high;
    high = clk;
    #0.2;
    if (!e_live || high) begin
      // Ignore pulses before the first clk fall after reset and with clk high
    end else begin
      e_k++;
      if (e_k == 1) begin
        e_s1 = 0; e_s2a = 0; e_s2b = 0; e_trk = 0;
        e_w1 = 1; e_w2a = ~e_sel; e_w2b = e_sel;
        e_dp = 6'b100000; e_dn = 6'b011111;
      end
    end
    compare(pick(high, "sdone rise with clk high", $sformatf("sdone rise k = %0d", e_k)));
  end

  always @(negedge sdone) if (rst_n) begin
    logic high;
    high = clk;
    #0.2;
    if (!e_live || high) begin
      // Ignore pulses before the first clk fall after reset and with clk high
    end else if (e_k >= 1) begin
      e_conv = 1;
      if (e_k == 1) e_en = 1;
    end
    compare(pick(high, "sdone fall with clk high", $sformatf("sdone fall k = %0d", e_k)));
  end

  // The five comparator rises (steps 2 to 6) decide bits 5 to 1
  always @(posedge cmp_valid) if (rst_n) begin
    logic high, bit_value;
    integer i;
    high = clk;
    bit_value = cmp_n;
    #0.2;
    if (!e_live || high) begin
      // Ignore pulses before the first clk fall after reset and with clk high
    end else begin
      e_k++;
      if (e_k >= 2 && e_k <= 6) begin
        i = 7 - e_k;
        e_dp[i] = bit_value;
        e_dn[i] = ~bit_value;
        e_dp[i-1] = 1'b1;
        e_dn[i-1] = (i == 1);
        if (e_k == 6) begin
          e_code = e_dp[5:1];
          e_done = 1;
          e_en = 0;
          e_skip = is_end(e_code) && (e_history >= 2);
          if (!e_skip) e_rst = 0;
          mark_caps(e_skip);
        end
      end
    end
    compare(pick(high, "valid rise with clk high", $sformatf("valid rise k = %0d", e_k)));
  end

  always @(negedge cmp_valid) if (rst_n) begin
    logic high;
    high = clk;
    #0.2;
    if (!e_live || high) begin
      // Ignore pulses before the first clk fall after reset and with clk high
    end else begin
      if (e_k >= 1) e_conv = 1;
      if (e_k >= 6 && e_skip) e_ts = 1;
    end
    compare(pick(high, "valid fall with clk high", $sformatf("valid fall k = %0d", e_k)));
  end

  // Edge times
  realtime t_ts_fall, t_ts_rise, t_sum_rise, t_sum_fall, t_trk_fall, t_trk_rise;
  realtime t_conv_rise, t_conv_fall, t_write_rise, t_write_fall, t_rst_fall, t_rst_rise;
  realtime t_sdone_rise, t_sdone_fall;
  realtime t_eoc = -1.0;
  always @(posedge sdone)    t_sdone_rise = $realtime;
  always @(negedge sdone)    t_sdone_fall = $realtime;
  always @(negedge ts)       t_ts_fall = $realtime;
  always @(posedge ts)       t_ts_rise = $realtime;
  always @(posedge sum_on)   t_sum_rise = $realtime;
  always @(negedge sum_on)   t_sum_fall = $realtime;
  always @(negedge trk)      t_trk_fall = $realtime;
  always @(posedge trk)      t_trk_rise = $realtime;
  always @(posedge conv)     t_conv_rise = $realtime;
  always @(negedge conv)     t_conv_fall = $realtime;
  always @(posedge write_on) t_write_rise = $realtime;
  always @(negedge write_on) t_write_fall = $realtime;
  always @(negedge rst)      t_rst_fall = $realtime;
  always @(posedge rst)      t_rst_rise = $realtime;

  // Count comparator rises since clk fell
  // Five decisions: the fifth rise ends the conversion.
  always @(posedge cmp_valid) if (clk === 1'b0) begin
    k_now++;
    if (k_now == 5) t_eoc = $realtime;
  end

  // Hold outputs through the clk high half
  // After the initial reset, an output may change with clk high only at the
  // clk rise itself or under reset.
  logic checking = 1'b0;
  always @(out) if (checking && rst_n === 1'b1 && clk === 1'b1)
    check($realtime == t_clk_rise, "outputs change in the clk high half only at clk rise");

  always @(posedge en) if (checking) begin
    check(clk === 1'b0 && $realtime == t_sdone_fall && conv && !trk,
          "en rises only at the sdone fall, with the drivers on and the TGs open");
  end

  // Check dvalid timing against dout
  // dout changes only at clk rise; dvalid rises only at clk fall with dout
  // steady for 250 ns, and falls at the next clk rise or under reset, never in
  // the time step in which it rose. Setup runs from the last dout change to a
  // dvalid rise, hold from a dvalid rise to the next dout change.
  realtime t_dout = 0.0;
  realtime t_dvalid_rise = -1.0;
  realtime setup_min = 1.0e9;
  realtime hold_min = 1.0e9;
  integer  dvalid_pulses = 0;

  always @(dout) begin
    if (checking && rst_n === 1'b1) begin
      check(clk === 1'b1 && $realtime == t_clk_rise, "dout changes only at clk rise");
      if (t_dvalid_rise >= 0.0 && $realtime - t_dvalid_rise < hold_min) hold_min = $realtime - t_dvalid_rise;
    end
    t_dout = $realtime;
  end

  always @(posedge dvalid) if (checking) begin
    t_dvalid_rise = $realtime;
    dvalid_pulses++;
    if ($realtime - t_dout < setup_min) setup_min = $realtime - t_dout;
    check(clk === 1'b0 && $realtime == t_clk_fall, "dvalid rises only at clk fall");
    check($realtime - t_dout >= 250.0, $sformatf("dout steady 250 ns before dvalid rises, got %0.2f ns",
                                                 $realtime - t_dout));
  end

  always @(negedge dvalid) if (checking) begin
    check($realtime > t_dvalid_rise, "dvalid pulse has a width");
    check(rst_n === 1'b0 || (clk === 1'b1 && $realtime == t_clk_rise), "dvalid falls only at clk rise or under reset");
  end

  // Check phase order
  always @(posedge sum_on) begin
    #0.1 check(!ts && t_ts_fall <= t_sum_rise, "top switch opens no later than the sum switches close");
  end

  always @(negedge trk) begin
    #0.1 check(!sum_on && t_sum_fall <= t_trk_fall, "TGs open only once the sum has ended");
  end

  always @(negedge sum_on) begin
    #0.05 check(clk === 1'b1 || !rst_n || (t_sdone_rise == t_sum_fall && k_now == 0),
                "the sum ends at the sdone rise, before any comparator rise");
  end

  always @(posedge conv) begin
    #0.1 check(!trk && t_trk_fall < t_conv_rise, "drivers turn on at an event after the TGs opened");
    check(t_sdone_fall == t_conv_rise && !sdone, "drivers turn on at the sdone fall");
  end

  // Check the charge and copy window
  // The write switches close as the sum ends, at the sdone rise, and hold the
  // caps on the OTA outputs through the conversion; the OTA reset opens at
  // the fifth comparator rise; both return at clk rise, with the TGs and
  // drivers.
  always @(posedge write_on) begin
    #0.05;
    check(clk === 1'b0 && k_now == 0 && t_sdone_rise == t_write_rise && t_sum_fall <= t_write_rise && !sum_on,
          "write switches close only at the sdone rise, once the sum has ended");
    check(w1 && (w2a ^ w2b), "C1 and one C2 half charged together");
    check(rst, "OTA reset still closed while the write caps charge");
  end

  always @(negedge rst) if (rst_n) begin
    #0.05 check(write_on && clk === 1'b0 && t_eoc == t_rst_fall && t_write_rise < t_rst_fall,
                "OTA reset released only at the fifth comparator rise, with the write caps on");
  end

  always @(posedge rst) if (rst_n) begin
    #0.05 check(!write_on && t_rst_rise == t_clk_rise && t_write_fall == t_clk_rise,
                "OTA reset closes at clk rise as the write switches open");
  end

  always @(posedge trk) if (rst_n) begin
    #0.05 check(rst && !conv && t_trk_rise == t_clk_rise, "TGs close at clk rise with the OTA reset on and drivers off");
  end

  always @(posedge ts) if (rst_n && !clk) begin
    #0.1 check(rst && e_skip, "ts rises at EOC only for a skipped copy, with the OTA reset on");
  end

  // Record sums and copies per cycle
  // A cycle whose conversion starts charges C1 and C2[sel]; it writes them
  // (a copy) only if it also releases the OTA reset.
  logic r_sum1, r_sum2a, r_sum2b, r_write1, r_write2a, r_write2b, r_release;
  always @(posedge s1)  r_sum1 = 1;
  always @(posedge s2a) r_sum2a = 1;
  always @(posedge s2b) r_sum2b = 1;
  always @(posedge w1)  r_write1 = 1;
  always @(posedge w2a) r_write2a = 1;
  always @(posedge w2b) r_write2b = 1;
  always @(negedge rst) if (rst_n) r_release = 1;

  task automatic clear_records;
    r_sum1 = 0; r_sum2a = 0; r_sum2b = 0;
    r_write1 = 0; r_write2a = 0; r_write2b = 0; r_release = 0;
  endtask

  // Cycle view of the write caps
  // Independent of the event reference: a cap is full once a copy wrote it
  // and empty after reset or a cycle without a copy; the C2 half alternates
  // from C2a after reset.
  logic   c_full1, c_full2a, c_full2b, c_half;
  integer cycle = 0;
  integer end_run = 0;

  // Expected dvalid pulse at the next clk fall
  logic       want_pulse = 1'b0;
  logic [4:0] want_pulse_code = '0;
  integer     pulses_expected = 0;

  task automatic reset_cycle_view;
    c_full1 = 0; c_full2a = 0; c_full2b = 0; c_half = 0;
    end_run = 0;
    want_pulse = 0;
  endtask

  // Check dvalid after clk fall
  // Only a complete conversion raises dvalid, with its own code on dout.
  task automatic check_pulse;
    check(dvalid === want_pulse, $sformatf("cycle %0d: dvalid %b after clk fall, want %b", cycle, dvalid, want_pulse));
    if (want_pulse) begin
      pulses_expected++;
      check(dout === want_pulse_code, $sformatf("cycle %0d: code %0d under dvalid, want %0d", cycle, dout,
                                                want_pulse_code));
    end
    want_pulse = 0;
  endtask

  function automatic string sum_name(input logic a, input logic b, input logic c);
    sum_name = "";
    if (a) sum_name = {sum_name, "C1 "};
    if (b) sum_name = {sum_name, "C2a "};
    if (c) sum_name = {sum_name, "C2b "};
    if (!(a | b | c)) sum_name = "none ";
  endfunction

  // Run one conversion cycle
  // Each cycle starts with clk high (250 ns track, 750 ns conversion and copy).
  // It checks the previous cycle's dvalid pulse just after clk fall, and the
  // code, the caps in the sum, the copy and the overload rule at clk rise.
  task automatic run_cycle(input real level, input logic expect_done);
    integer want_code;
    logic   want_skip, want_copy, want_sum2a, want_sum2b;
    vin = level;
    clear_records();
    #250 clock_fall();
    #0.3 check_pulse();
    #749.7 clock_rise();
    #0.3;
    cycle++;
    want_code = (level < 0.0) ? 0 : (level >= 31.0) ? 31 : $rtoi(level);
    want_skip = 0;
    if (expect_done) begin
      want_skip = is_end(want_code[4:0]) && end_run >= 2;
      end_run = is_end(want_code[4:0]) ? end_run + 1 : 0;
      check(dout === want_code[4:0], $sformatf("cycle %0d: input %0.3f LSB gives code %0d, got %0d",
                                                cycle, level, want_code, dout));
    end
    check(dvalid === 1'b0, $sformatf("cycle %0d: dvalid low at clk rise", cycle));
    want_pulse = expect_done;
    want_pulse_code = want_code[4:0];
    want_copy  = expect_done && !want_skip;
    want_sum2a = !c_half && c_full2a;
    want_sum2b = c_half && c_full2b;
    check(r_sum1 === c_full1, $sformatf("cycle %0d: C1 %s the sum", cycle,
                                         pick(c_full1, "in", "left out of")));
    check(r_sum2a === want_sum2a && r_sum2b === want_sum2b,
          $sformatf("cycle %0d: sum uses %s, want %s", cycle, sum_name(0, r_sum2a, r_sum2b),
                    sum_name(0, want_sum2a, want_sum2b)));
    check(r_write1 === 1'b1, $sformatf("cycle %0d: C1 on the OTA outputs in the conversion", cycle));
    check(r_write2a === !c_half && r_write2b === c_half,
          $sformatf("cycle %0d: C2%s on the OTA outputs in the conversion, other half untouched", cycle,
                    pick(c_half, "b", "a")));
    check(r_release === want_copy, $sformatf("cycle %0d: OTA reset %s", cycle,
                                              pick(want_copy, "released for the copy", "held")));
    if (expect_done)
      $display("cycle %0d: input %6.3f LSB, code %2d, C2 half %s, sum %0scopy %0s", cycle, level, dout,
               pick(c_half, "b", "a"), sum_name(r_sum1, r_sum2a, r_sum2b), pick(r_release, "made", "skipped"));
    else
      $display("cycle %0d: incomplete conversion, dvalid %b, C2 half %s, sum %0scopy %0s", cycle, dvalid,
               pick(c_half, "b", "a"), sum_name(r_sum1, r_sum2a, r_sum2b), pick(r_release, "made", "none"));

    // Update cap contents
    c_full1 = want_copy;
    if (c_half) c_full2b = want_copy;
    else        c_full2a = want_copy;
    c_half = !c_half;
  endtask

  task automatic apply_reset;
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
    reset_cycle_view();
  endtask

  // Stimulus
  integer j;
  initial begin
    reset_cycle_view();
    #1 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    checking = 1'b1;
    $display("reset released");

    // Fill the caps after reset, then codes at both sides of every threshold
    run_cycle(0.2, 1);
    run_cycle(15.5, 1);
    run_cycle(16.5, 1);
    run_cycle(31.6, 1);
    for (j = 1; j <= 31; j++) begin
      run_cycle(j - 0.02, 1);
      run_cycle(j + 0.02, 1);
    end
    $display("threshold sweep done after %0d cycles", cycle);

    // Overload rule and empty marks
    end_run = 0;
    run_cycle(15.5, 1);
    run_cycle(31.5, 1);
    run_cycle(31.5, 1);
    run_cycle(31.5, 1);
    run_cycle(31.5, 1);
    run_cycle(0.3, 1);
    run_cycle(20.5, 1);
    run_cycle(0.3, 1);
    run_cycle(31.5, 1);
    run_cycle(3.5, 1);
    run_cycle(0.3, 1);
    run_cycle(0.3, 1);
    run_cycle(31.5, 1);
    run_cycle(0.3, 1);
    run_cycle(1.5, 1);
    $display("overload sequence done");

    // Skip one copy, then refill both halves
    run_cycle(0.3, 1);
    run_cycle(31.5, 1);
    run_cycle(0.3, 1);
    run_cycle(5.5, 1);
    run_cycle(7.5, 1);
    run_cycle(9.5, 1);
    run_cycle(11.5, 1);
    $display("single skip done");

    // Ignore extra comparator pulses
    extra_clk_level = 1'b0;
    extra_pulses = 2;
    run_cycle(9.5, 1);
    extra_clk_level = 1'b1;
    extra_pulses = 2;
    run_cycle(31.5, 1);
    extra_clk_level = 1'b0;
    extra_pulses = 2;
    run_cycle(31.5, 1);
    extra_clk_level = 1'b1;
    extra_pulses = 2;
    run_cycle(31.5, 1);
    extra_pulses = 0;
    run_cycle(22.5, 1);
    $display("extra pulse cycles done");

    // Slow comparator leaves the conversion unfinished
    run_cycle(0.3, 1);
    run_cycle(0.3, 1);
    cmp_delay = 150.0;
    run_cycle(12.5, 0);
    cmp_delay = 20.0;
    run_cycle(0.3, 1);
    run_cycle(6.5, 1);
    run_cycle(8.5, 1);
    cmp_delay = 144.9;  // the fifth rise comes 6 ns after the clk rise
    run_cycle(17.5, 0);
    cmp_delay = 20.0;
    run_cycle(18.5, 1);
    run_cycle(19.5, 1);
    run_cycle(20.5, 1);
    $display("slow comparator cycles done");

    // Reset clears history, select and marks
    run_cycle(31.5, 1);
    run_cycle(31.5, 1);
    apply_reset();
    extra_clk_level = 1'b1;
    extra_pulses = 2;
    run_cycle(31.5, 1);
    extra_pulses = 0;
    run_cycle(31.5, 1);
    run_cycle(31.5, 1);
    run_cycle(14.5, 1);
    $display("reset in track done");

    // Reset in the middle of a conversion
    vin = 27.5;
    clear_records();
    #250 clock_fall();
    #0.3 check_pulse();
    #59.7 rst_n = 1'b0;
    #0.3;
    check(out === 29'b1_0_111111_111111_0_1_1_000_000_00000_0, "reset outputs in the middle of a conversion");
    #100 rst_n = 1'b1;
    extra_clk_level = 1'b0;
    extra_pulses = 2;
    #590 clock_rise();
    extra_pulses = 0;
    #0.3;
    check(dvalid === 1'b0 && en === 1'b0, "no dvalid and no comparator clock at the first clk rise after reset");
    want_pulse = 0;
    check(!r_release, "no copy in the cycle cut by reset");
    reset_cycle_view();
    cycle++;
    run_cycle(27.5, 1);
    run_cycle(4.5, 1);
    run_cycle(5.5, 1);
    $display("reset in conversion done");

    // Check the last pulse and the timing over the run
    #250 clock_fall();
    #0.3 check_pulse();
    check(dvalid_pulses == pulses_expected, $sformatf("%0d dvalid pulses for %0d complete conversions",
                                                      dvalid_pulses, pulses_expected));
    check(setup_min >= 250.0 && hold_min >= 750.0, "dvalid setup at least 250 ns and hold at least 750 ns");
    $display("%0d dvalid pulses, setup at least %0.2f ns, hold at least %0.2f ns", dvalid_pulses, setup_min, hold_min);
    $display("%0d passed, %0d failed", passed, failed);
    // Return a non-zero status on any failure (Icarus system task)
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end

endmodule
