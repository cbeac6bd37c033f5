// Ovelta SAR control logic

module ovelta_ctrl (
    input  logic [5:0]  in,
    output logic [28:0] out
);

  // Unpack inputs
  logic clk, rst_n, cmp_p, cmp_n, cmp_valid, sdone;
  assign clk       = in[5];
  assign rst_n     = in[4];
  assign cmp_p     = in[3];
  assign cmp_n     = in[2];
  assign cmp_valid = in[1];
  assign sdone     = in[0];

  // Use cmp_n alone, since cmp_p is its complement once settled
  logic unused_cmp_p;
  assign unused_cmp_p = cmp_p;

  logic trk, conv, en, ts, rst, s1, s2a, s2b, w1, w2a, w2b, dvalid;
  logic [5:0] dp, dn;
  logic [4:0] dout;

  // Time the conversion by its handshakes
  // sdone is the FIR cell's sum handshake: it rises a structural delay after
  // the top switch has opened (the length of the sum) and falls once every
  // sum switch is open again and the write switch of C1 closes. It pulses
  // once a cycle, before en arms the comparator clock, and cmp_valid pulses
  // only while en is high or the comparator finishes a decision, so the two
  // never overlap and fire carries one pulse for each step: the sum, then
  // the five decisions. Where the clk rise or a reset cuts a conversion
  // short, sdone can pulse briefly as ts and the write commands move
  // together; clk or rst_n then holds every register that fire clocks.
  logic fire;
  assign fire = sdone | cmp_valid;

  // Hold conversion registers clear while clk is high
  // Only clk and fire edges exist, and fire only counts while clk is low:
  // the clk-high half has no sum and no comparator activity, so every
  // register clocked by fire is held clear or held by its enable there. The
  // ordering that clk rise needs (write switches open, then OTA reset, then
  // TGs) is made by interlocks in the analog cells, so here all of them move
  // on that one edge. clk and fire edges must lie a few ns apart, which the
  // sum delay and the comparator clock delay of about 20 ns ensure.

  // First clk fall after reset
  logic live;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) live <= 1'b0;
    else        live <= 1'b1;

  // Clear level of the conversion half
  // Gating clk with live makes every rst_n fall an edge of the clear, also
  // when clk already held it high over unknown register contents. Until live
  // is set the step registers are held by their data instead.
  logic convert_clear, converting;
  assign convert_clear = (clk & live) | ~rst_n;
  assign converting    = live & ~clk;

  // Count steps since clk fell
  // Thermometer code: step[k] is set by the k-th fire rise and saturates at
  // 6, so later rises change nothing. The first rise (sdone) ends the sum,
  // the second to sixth (the comparator's) decide bits 5 to 1; the sixth also
  // ends the conversion, and the FIR cell holds the copy off until the
  // residue has settled.
  logic [6:1] step;
  always_ff @(posedge fire or posedge convert_clear)
    if (convert_clear)   step <= '0;
    else if (converting) step <= {step[5:1], 1'b1};

  // Mark end of conversion
  logic eoc;
  assign eoc = step[5] & ~step[6];

  // Mark fire falls after the first and sixth rise
  // The first fall is sdone's: the sum switches are open.
  logic fall1, fall6;
  always_ff @(negedge fire or posedge convert_clear)
    if (convert_clear) begin
      fall1 <= 1'b0;
      fall6 <= 1'b0;
    end else begin
      fall1 <= step[1];
      fall6 <= step[6];
    end

  // Load trial code and decide bits
  // dp and dn are separate registers, so a driver input never sees a decode.
  // The first trial is loaded at the sdone rise with the drivers still off.
  // They hold the code through the clk-high half, where the drivers are off
  // and the sampler owns the plates: cleared at the clk rise, they moved the
  // plates while the write switches were still opening, and the kick through
  // the closed top switch added 0.4 to 1 mV to the held deltas.
  always_ff @(posedge fire or negedge rst_n)
    if (!rst_n) begin
      dp <= '0;
      dn <= '0;
    end else if (converting) begin
      if (!step[1]) begin
        dp <= 6'b100000;
        dn <= 6'b011111;
      end else if (!step[6]) begin
        for (int i = 5; i >= 1; i--) begin
          if (step[6-i] && !step[7-i]) begin
            dp[i]   <= cmp_n;
            dn[i]   <= ~cmp_n;
            dp[i-1] <= 1'b1;
            dn[i-1] <= (i == 1);
          end
        end
      end
    end

  // Capture code at end of conversion
  // The sixth rise decides bit 1 as it ends the conversion, so the code takes
  // that bit from the comparator, with bits 5 to 2 from dp.
  logic [4:0] code, decided;
  assign decided = {dp[5:2], cmp_n};
  always_ff @(posedge fire or negedge rst_n)
    if (!rst_n)                  code <= '0;
    else if (converting && eoc) code <= decided;

  // Decide overload skip
  logic [1:0] end_count;
  logic       end_code, skip;
  assign end_code = (decided == 5'd0) || (decided == 5'd31);
  assign skip     = end_code && (end_count == 2'd2);

  // Flag a complete conversion and a made copy
  // Both are held through the clk high half and cleared during the sum.
  logic sum_phase, done, copied, done_clear;
  assign sum_phase  = rst_n & live & ~clk & ~step[1];
  assign done_clear = sum_phase | ~rst_n;
  always_ff @(posedge fire or posedge done_clear)
    if (done_clear) begin
      done   <= 1'b0;
      copied <= 1'b0;
    end else if (converting && eoc) begin
      done   <= 1'b1;
      copied <= ~skip;
    end

  // Charge the write caps, then release the OTA reset for the copy
  // From the end of the sum to the clk rise the write switches hold C1 and
  // C2[sel] on the OTA outputs, which rest at their reset level through the
  // conversion, so each copy starts from the same charge on its caps, not
  // from what the sum left there; the FIR cell closes a write switch only
  // once every sum switch is open. One register releases the OTA reset at
  // the end of conversion unless the copy is skipped, and a skipped copy
  // leaves the caps at the reset level. sel toggles at the clk rise that
  // takes charge low, after clk itself has taken it low.
  logic sel, copying, charge;
  assign charge = rst_n & live & ~clk & step[1];
  always_ff @(posedge fire or posedge convert_clear)
    if (convert_clear)           copying <= 1'b0;
    else if (converting && eoc) copying <= ~skip;

  // Toggle ping-pong select and register output code
  // fresh marks a clk rise that loaded dout.
  logic fresh;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel       <= 1'b0;
      dout      <= '0;
      end_count <= '0;
      fresh     <= 1'b0;
    end else if (live) begin
      sel   <= ~sel;
      fresh <= done;
      if (done) begin
        dout <= code;
        if ((code == 5'd0) || (code == 5'd31))
          end_count <= (end_count == 2'd2) ? 2'd2 : end_count + 2'd1;
        else
          end_count <= 2'd0;
      end
    end

  // Raise dvalid half a clock after dout
  // dvalid is the difference of two registers on opposite clk edges: mark
  // toggles at the clk fall after a clk rise that loaded dout, and seen copies
  // mark at the next clk rise. So dvalid rises at clk fall, 250 ns after dout
  // changed, and falls at the clk rise that may change dout again; at each edge
  // only one of the two registers can change, so dvalid cannot glitch.
  logic mark, seen;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)     mark <= 1'b0;
    else if (fresh) mark <= ~seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) seen <= 1'b0;
    else        seen <= mark;

  // Mark write caps empty
  // A cap that missed its copy holds unknown charge (after reset), the OTA's
  // reset level (a skipped copy) or a partial charge (an unfinished
  // conversion), so it stays out of its next sum, which gives delta = 0. The marks follow the copy of the ending cycle at clk
  // rise: a skipped copy and an unfinished conversion both leave C1 and
  // C2[sel] empty, a made copy fills them.
  logic empty1, empty2a, empty2b;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      empty1  <= 1'b1;
      empty2a <= 1'b1;
      empty2b <= 1'b1;
    end else if (live) begin
      empty1 <= ~copied;
      if (sel) empty2b <= ~copied;
      else     empty2a <= ~copied;
    end

  // Decode outputs
  // At the end of a conversion with a copy the FIR cell closes the top switch
  // itself once the OTA reset is open and the residue has settled, so ts
  // rises there only for a skipped copy, whose reset stays closed. en, ts,
  // the sum and the write switches see clk and rst_n themselves: each
  // reaches the gate before the register clear it causes, so a clearing
  // register cannot glitch them, and sel and the marks only change after
  // ~clk has already opened the sum and write gates. dvalid sees rst_n itself for the same reason: a reset can
  // clear mark and seen together; every other output is one register.
  // en arms the comparator clock at the sdone fall, with the drivers, so the
  // decision of bit 5 comes one comparator clock delay after the trial code
  // is on the plates, as every later decision does after its own code, and
  // no comparator pulse can meet the sdone pulse.
  assign trk    = ~step[1];
  assign conv   = fall1;
  assign en     = rst_n & live & ~clk & fall1 & ~step[6];
  assign ts     = clk | (fall6 & ~copying) | ~live | ~rst_n;
  assign rst    = ~copying;
  assign s1     = sum_phase & ~empty1;
  assign s2a    = sum_phase & ~sel & ~empty2a;
  assign s2b    = sum_phase & sel & ~empty2b;
  assign w1     = charge;
  assign w2a    = charge & ~sel;
  assign w2b    = charge & sel;
  assign dvalid = rst_n & (mark ^ seen);

  // Pack outputs
  // The plate commands leave active low (dpb = ~dp, low for VREF): the output
  // cells drive the switch gates of ovelta_drv directly.
  assign out = {trk, conv, ~dp, ~dn, en, ts, rst, s1, s2a, s2b, w1, w2a, w2b, dout, dvalid};

endmodule
