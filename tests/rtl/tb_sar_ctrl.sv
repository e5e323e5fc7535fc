// sar_ctrl against an ideal array and comparator; select the test with +test=codes|phases|reset|soc_held|channel|forced
`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0, en = 1'b0, soc = 1'b0, cmp = 1'b0, tm = 1'b0;
  logic [1:0]  ch = 2'd0;
  logic [9:0]  fcode = 10'd0;
  logic [9:0]  dout, xb_n;
  logic [3:0]  tp, sel;
  logic [39:0] up_n, dn;
  logic        done, cmpo, pre, stg, kick, refresh, cmp_en;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // results
  string test_name;
  int checks = 0, failures = 0, conversions = 0;
  int converted[4] = '{0, 0, 0, 0};
  int last_converted = -1;
  logic [9:0] last_code = 10'd0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL %s at %0.3f ns: %s", test_name, $realtime, what);
    end
  endfunction

  // input code held by each channel's array
  int vin[4];

  // reference phase counter
  int  phase = 0, channel = 0, starts = 0;
  bit  busy = 1'b0, done_expected = 1'b0;
  bit [9:0] bits;
  bit [15:0] idle_phases = '0;

  // forced frames: the transition taken at the start, and the decisions seen
  bit  forced = 1'b0;
  int  transition = 0, forced_decisions = 0;
  bit  fired = 1'b0, decision = 1'b0, cmpo_expected = 1'b0;

  // The gate-boost rail is first kicked at the first fall after a rise after EN rises, and an
  // idle refresh whose fall finds SOC high goes on until the next fall. Stimulus changes 1 ns
  // after a clock edge, so these samples never race it.
  bit seen_rise = 1'b0, armed = 1'b0, deferred = 1'b0;
  int held_kicks = 0;

  always @(posedge clk or negedge en) seen_rise = en;

  always @(negedge clk or negedge en) begin
    armed = en && seen_rise;
    deferred = en && !busy && phase == 13 && soc;
  end

  always @(posedge clk or negedge en) begin
    if (!en) begin
      phase = 0;
      busy = 1'b0;
      done_expected = 1'b0;
    end else begin
      if (soc && (!busy || phase == 15)) begin
        if (!armed)
          check(kick === 1'b0 && refresh === 1'b1, "kicked before the first sampling rise after EN");
        else if (deferred) begin
          check(kick === 1'b0 && refresh === 1'b1, "kicked in the half clock before a sampling rise");
          held_kicks++;
        end
        else
          check(kick === 1'b1 && refresh === 1'b0, "kick low or refresh high at the sampling rise");
        if (!busy) idle_phases[phase] = 1'b1;
        phase = 0;
        busy = 1'b1;
        channel = ch;
        forced = tm;
        transition = fcode == 0 ? 512 : fcode;
        starts++;
      end else if (busy && forced && phase <= 10 && (!tm || (soc && phase >= 2))) begin
        phase = 11;
      end else if (!(busy && forced && phase == 10)) begin
        phase = (phase + 1) % 16;
        if (phase == 0) busy = 1'b0;
      end
      if (phase == 0) done_expected = 1'b0;
      if (busy && !forced && phase == 12) done_expected = 1'b1;
    end
  end

  // ideal array and comparator

  // Bottom level of channel k, bottom j: 1 at VREF, 0 at VSS, z floating, x shorted.
  function automatic logic level(input int k, input int j);
    case ({up_n[10 * k + j], dn[10 * k + j]})
      2'b00: return 1'b1;
      2'b11: return 1'b0;
      2'b10: return 1'bz;
      default: return 1'bx;
    endcase
  endfunction

  // P and N in half LSB, relative to VREF: P carries the selected array and the sampled input,
  // N the LSB array behind the attenuation capacitor.
  function automatic bit decide();
    int unit[10] = '{8, 4, 2, 1, 1, 8, 4, 2, 1, 1};
    int lsb_unit[5] = '{16, 8, 4, 2, 1};
    int p, n;
    logic b;

    check($onehot(sel) && sel[channel], "comparator fired without the channel's SEL alone");
    check(tp[channel] === 1'b0 && pre === 1'b0 && stg === 1'b0, "comparator fired while tracking");
    p = -(2 * vin[channel] + 1);
    for (int j = 0; j < 10; j++) begin
      b = level(channel, j);
      check(b === 1'b0 || b === 1'b1, $sformatf("bottom %0d of channel %0d not driven", j, channel));
      if (b === 1'b1) p += 64 * unit[j];
    end
    n = 0;
    for (int i = 0; i < 5; i++) begin
      if (xb_n[i]) n -= 2 * lsb_unit[i];
      if (!xb_n[5 + i]) n += 2 * lsb_unit[i];
    end
    return p > n;
  endfunction

  always @(posedge clk) begin
    #1;
    if (en && cmp_en) begin
      check(busy && phase >= 2 && phase <= 11, $sformatf("comparator fired in phase %0d", phase));
      cmp = decide();
      if (busy && forced) begin
        check(cmp == (vin[channel] < transition),
              $sformatf("input code %0d decided %0d at transition %0d", vin[channel], cmp,
                        transition));
        fired = 1'b1;
        decision = cmp;
        forced_decisions++;
      end else if (phase >= 2 && phase <= 11) bits[11 - phase] = !cmp;
    end
  end

  // CMPO carries a forced frame's decision from the fall that ends its high half
  always @(negedge clk or negedge en) begin
    cmpo_expected = en && clk == 1'b0 && busy && forced && fired && decision;
    fired = 1'b0;
  end

  // expected outputs, checked in the middle of every half clock

  // Capacitor of code bit n moved by half clock t: after its decision in a search, and from fall 1
  // in a forced frame when the transition has a set bit below n.
  function automatic bit moved(input int n, input int t);
    if (forced) return t >= 3 && (transition % (1 << n)) != 0;
    return n >= 6 ? t > 4 + 2 * (9 - n) : t > 12 + 2 * (5 - n);
  endfunction

  function automatic bit moved_up(input int n);
    return forced ? transition[n] : bits[n];
  endfunction

  // xb_n and cmp_en change at falls only, so they are worked out at each fall
  logic [9:0] xb_n_expected = 10'b11111_00000;
  logic cmp_en_expected = 1'b0;

  always @(negedge clk or negedge en) begin
    int t;
    #0;
    t = 2 * phase + 1;
    xb_n_expected = 10'b11111_00000;
    cmp_en_expected = en && !clk && busy && t >= 3 && t < 23;
    if (en && !clk && busy && t >= 2 && t < 25)
      for (int i = 0; i < 5; i++)
        if (moved(5 - i, t)) begin
          if (moved_up(5 - i)) xb_n_expected[i] = 1'b1;
          else xb_n_expected[5 + i] = 1'b0;
        end
  end

  task automatic check_state();
    int t;
    bit active;
    logic [3:0] tp_expected, sel_expected;
    logic level_expected[10];
    logic [39:0] up_n_expected, dn_expected;

    t = 2 * phase + (clk ? 0 : 1);
    active = en && busy;

    tp_expected = 4'b1111;
    sel_expected = 4'b0000;
    if (active && t < 25) tp_expected[channel] = 1'b0;
    if (active && t >= 1 && t < 24) sel_expected[channel] = 1'b1;
    check(tp === tp_expected, $sformatf("tp %b, expected %b (t = %0d)", tp, tp_expected, t));
    check(pre === !(active && t < 25), $sformatf("pre %b (t = %0d)", pre, t));
    check(sel === sel_expected, $sformatf("sel %b, expected %b (t = %0d)", sel, sel_expected, t));
    check(stg === !(active && t >= 1 && t < 26), $sformatf("stg %b (t = %0d)", stg, t));
    check(cmp_en === cmp_en_expected, $sformatf("cmp_en %b (t = %0d)", cmp_en, t));
    check(cmpo === cmpo_expected, $sformatf("cmpo %b (t = %0d)", cmpo, t));
    check(refresh === (!en || !armed || (clk && phase == 13) || deferred),
          $sformatf("refresh %b (phase %0d)", refresh, phase));
    check(kick === !refresh, "kick is not the complement of refresh");
    check(done === done_expected, $sformatf("done %b (t = %0d)", done, t));

    // bottoms: the shift, then one capacitor after each of c1 to c4
    up_n_expected = {40{1'b1}};
    dn_expected = {40{1'b0}};
    if (active && t >= 2 && t < 25) begin
      for (int j = 0; j < 10; j++) level_expected[j] = j < 5;
      for (int i = 0; i < 4; i++)
        if (moved(9 - i, t)) begin
          if (moved_up(9 - i)) level_expected[5 + i] = 1'b1;
          else level_expected[i] = 1'b0;
        end
      for (int j = 0; j < 10; j++) begin
        up_n_expected[10 * channel + j] = !level_expected[j];
        dn_expected[10 * channel + j] = !level_expected[j];
      end
    end
    check(up_n === up_n_expected && dn === dn_expected,
          $sformatf("bottom drivers up_n %h dn %h, expected %h %h (t = %0d)", up_n, dn,
                    up_n_expected, dn_expected, t));
    check(xb_n === xb_n_expected, $sformatf("xb_n %b, expected %b (t = %0d)", xb_n, xb_n_expected, t));

    if (!en) check(dout === 10'd0, "dout not cleared in reset");
    if (active && forced && en) check(dout === last_code, "dout changed in a forced frame");
    if (active && !forced && t == 24) begin
      check(dout === vin[channel], $sformatf("channel %0d converted %0d to %0d", channel,
                                             vin[channel], dout));
      conversions++;
      converted[channel]++;
      last_converted = channel;
      last_code = dout;
    end
  endtask

  always @(clk) begin
    #(PERIOD / 4);
    check_state();
  end

  // no X or Z once EN has risen, and no output toggling twice in one time step
  bit woke = 1'b0;
  wire [114:0] outputs = {cmpo, cmp_en, refresh, kick, xb_n, dn, up_n, stg, sel, pre, tp, done, dout};
  logic [114:0] last_outputs, toggled;
  realtime last_change = -1.0;

  always @(posedge en) woke = 1'b1;
  always @(negedge en) last_code = 10'd0;

  always @(outputs) begin
    if (woke) check(!$isunknown(outputs), "output X or Z");
    if ($realtime != last_change) toggled = '0;
    check(((outputs ^ last_outputs) & toggled) == '0, "output glitch");
    toggled |= outputs ^ last_outputs;
    last_outputs = outputs;
    last_change = $realtime;
  end

  // stimulus

  // Start a conversion of channel k at the next rise that allows one, keeping SOC high if keep is
  // set so that the next one follows back to back.
  task automatic convert(input int k, input bit keep);
    int started;
    @(posedge clk);
    #1;
    ch = k[1:0];
    soc = 1'b1;
    started = starts;
    wait (starts == started + 1);
    @(posedge clk);
    #1;
    if (!keep) soc = 1'b0;
  endtask

  task automatic finish_conversion();
    #1;
    soc = 1'b0;
    repeat (17) @(negedge clk);
  endtask

  task automatic power_up();
    @(negedge clk);
    #10 en = 1'b1;
  endtask

  task automatic test_codes();
    int codes[12] = '{0, 3, 341, 682, 1020, 1023, 0, 0, 0, 0, 0, 0};
    int seed = 20;

    for (int i = 6; i < 12; i++) codes[i] = $unsigned($random(seed)) % 1024;
    $display("random codes %0d %0d %0d %0d %0d %0d", codes[6], codes[7], codes[8], codes[9],
             codes[10], codes[11]);
    power_up();
    repeat (2) @(negedge clk);

    // each round gives every channel another code, back to back in even rounds
    for (int round = 0; round < 12; round++) begin
      for (int k = 0; k < 4; k++) vin[k] = codes[(round + k) % 12];
      for (int k = 0; k < 4; k++) begin
        convert((k + round) % 4, round % 2 == 0 && k < 3);
        if (round % 2) repeat (round % 5) @(negedge clk);
      end
      finish_conversion();
    end
  endtask

  task automatic test_phases();
    int started;

    vin = '{100, 400, 700, 1000};

    // from power-up, the start at the rise after idle phase p
    for (int p = 0; p < 16; p++) begin
      en = 1'b0;
      repeat (2) @(negedge clk);
      if (p == 0) begin
        started = starts;
        ch = 2'd0;
        soc = 1'b1;
        power_up();
        wait (starts == started + 1);
      end else begin
        power_up();
        repeat (p - 1) @(negedge clk);
        convert(p % 4, 1'b0);
      end
      finish_conversion();
    end
    check(idle_phases == 16'hffff, $sformatf("started from idle phases %b only", idle_phases));
    check(held_kicks > 0, "no start followed an idle refresh with its kick held");

    // after a conversion, a start after g idle rises
    for (int gap = 0; gap < 16; gap++) begin
      convert(gap % 4, 1'b0);
      repeat (14 + gap) @(negedge clk);
      convert((gap + 1) % 4, 1'b0);
      finish_conversion();
    end
  endtask

  task automatic test_reset();
    int seed = 3;
    int delay_ps;

    vin = '{5, 517, 260, 1018};
    power_up();
    for (int abort = 0; abort < 24; abort++) begin
      convert(abort % 4, 1'b0);

      // drop EN anywhere in the conversion
      delay_ps = $unsigned($random(seed)) % 1000000;
      #(delay_ps * 0.001);
      en = 1'b0;
      #0.001;
      check(tp === 4'b1111 && pre === 1'b1 && sel === 4'b0000 && stg === 1'b1,
            "switches not idle at once after EN fell");
      check(up_n === {40{1'b1}} && dn === {40{1'b0}} && xb_n === 10'b11111_00000,
            "drivers not idle at once after EN fell");
      check(cmp_en === 1'b0 && done === 1'b0 && kick === 1'b0 && refresh === 1'b1,
            "comparator or gate boost not idle at once after EN fell");

      repeat (1 + abort % 3) @(negedge clk);
      #($unsigned($random(seed)) % 20000 * 0.001);
      en = 1'b1;

      // the next conversion after the abort must be right
      convert((abort + 1) % 4, 1'b0);
      finish_conversion();
    end
  endtask

  // SOC held high through eight conversions: each starts 16 clocks after the last, and CH,
  // changed at clock 7 of each, selects the next one
  task automatic test_soc_held();
    int started;
    realtime start_time[8];

    vin = '{37, 300, 655, 990};
    power_up();
    repeat (2) @(negedge clk);
    #1;
    started = starts;
    ch = 2'd0;
    soc = 1'b1;
    for (int i = 0; i < 8; i++) begin
      wait (starts == started + i + 1);
      start_time[i] = $realtime;
      if (i > 0)
        check(start_time[i] - start_time[i - 1] > 16 * PERIOD - 0.01 &&
              start_time[i] - start_time[i - 1] < 16 * PERIOD + 0.01,
              $sformatf("conversion %0d started %0.1f ns after the one before", i,
                        start_time[i] - start_time[i - 1]));
      repeat (7) @(negedge clk);
      ch = ch + 2'd1;
    end
    finish_conversion();
    for (int k = 0; k < 4; k++)
      check(converted[k] == 2, $sformatf("channel %0d converted %0d times, not 2", k, converted[k]));
  endtask

  // CH changed during a conversion, at both clock levels and just after a rise: the running
  // conversion keeps the channel that it started with, and its code
  task automatic test_channel_change();
    int seed = 11;
    int expected;

    vin = '{120, 480, 777, 1001};
    power_up();
    for (int round = 0; round < 16; round++) begin
      expected = round % 4;
      convert(expected, 1'b0);
      for (int half = 0; half < 28; half++) begin
        if (half % 2) @(negedge clk);
        else @(posedge clk);
        #(1 + $unsigned($random(seed)) % 25);
        ch = $unsigned($random(seed)) % 4;
      end
      finish_conversion();
      check(last_converted == expected, $sformatf("conversion of channel %0d ended on channel %0d",
                                                  expected, last_converted));
    end
  endtask

  // One forced frame of channel k at FCODE code that ends after its n-th decision (n >= 2), with
  // the input one code below the transition or on it. SOC stays high after the frame if keep is
  // set, so that the next one follows back to back.
  task automatic forced_frame(input int k, input int code, input int n, input bit below,
                              input bit keep);
    int started, level;
    level = code == 0 ? 512 : code;
    @(posedge clk);
    #2;
    vin[k] = below ? level - 1 : level;
    ch = k[1:0];
    fcode = code[9:0];
    tm = 1'b1;
    soc = 1'b1;
    started = starts;
    wait (starts == started + 1);

    // two decisions are what SOC held through the frame gives
    if (n > 2) begin
      #1 soc = 1'b0;
      repeat (n) @(posedge clk);
      #1 soc = 1'b1;
    end else repeat (2) @(posedge clk);
    @(posedge clk);
    #1;
    check(phase == 11, $sformatf("frame of %0d decisions ended in phase %0d", n, phase));
    if (!keep) soc = 1'b0;
  endtask

  task automatic test_forced();
    int seed = 7;
    int decisions, frames = 0;

    vin = '{200, 450, 800, 20};
    power_up();
    convert(1, 1'b0);
    finish_conversion();

    // every FCODE on both sides of its transition, back to back in odd rounds
    for (int code = 0; code < 1024; code++)
      for (int side = 0; side < 2; side++) begin
        forced_frame((code + side) % 4, code, 2 + $unsigned($random(seed)) % 5, side,
                     (code % 2) == 1);
        frames++;
        if (code % 2 == 0) repeat ($unsigned($random(seed)) % 3) @(negedge clk);
      end
    finish_conversion();

    // long holds, with the frame's decisions counted
    for (int i = 0; i < 8; i++) begin
      decisions = forced_decisions;
      forced_frame(i % 4, 1 + $unsigned($random(seed)) % 1023, 20 + 7 * i, i % 2, 1'b0);
      frames++;
      repeat (6) @(negedge clk);
      check(forced_decisions - decisions == 20 + 7 * i,
            $sformatf("%0d decisions in a frame that asked for %0d", forced_decisions - decisions,
                      20 + 7 * i));
    end

    // TM falling in every half clock of phases 0 to 15 and in the hold, then a conversion
    for (int half = 0; half < 36; half++) begin
      @(posedge clk);
      #1;
      ch = half % 4;
      fcode = 10'd511;
      tm = 1'b1;
      soc = 1'b1;
      @(posedge clk);
      #1 soc = 1'b0;
      for (int h = 0; h < half; h++) begin
        if (h % 2) @(posedge clk);
        else @(negedge clk);
      end
      #(1 + $unsigned($random(seed)) % 25);
      tm = 1'b0;
      frames++;
      repeat (20) @(negedge clk);
      check(!busy, "forced frame still running 20 clocks after TM fell");
      convert((half + 1) % 4, 1'b0);
      finish_conversion();
    end

    // TM rising during a conversion and while idle changes nothing
    for (int i = 0; i < 8; i++) begin
      tm = 1'b0;
      fcode = $unsigned($random(seed)) % 1024;
      fork
        convert(i % 4, 1'b0);
        begin
          repeat (2 + i) @(negedge clk);
          #3 tm = 1'b1;
        end
      join
      finish_conversion();
      repeat (20) @(negedge clk);
    end
    tm = 1'b0;
    $display("forced frames %0d, forced decisions %0d", frames, forced_decisions);
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test_name)) test_name = "codes";
    vin = '{0, 0, 0, 0};
    #1;
    if (test_name == "codes") test_codes();
    else if (test_name == "phases") test_phases();
    else if (test_name == "reset") test_reset();
    else if (test_name == "soc_held") test_soc_held();
    else if (test_name == "channel") test_channel_change();
    else if (test_name == "forced") test_forced();
    else begin
      $display("unknown test %s", test_name);
      failures++;
    end
    $display("RESULT %s checks=%0d failures=%0d conversions=%0d starts=%0d", test_name, checks,
             failures, conversions, starts);
    $finish;
  end

endmodule
