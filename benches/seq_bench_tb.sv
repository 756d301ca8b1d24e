// seq_bench: the wake-up sequencer (rtl/wakeseq.sv, N = 16) closed round the loop model (model/loop.sv), in
// Icarus. The sequencer's bias_en, int_rst and hold drive the model; the model's carrier clock clk_m comes
// back to the sequencer's clk as clk_s = clk_m ^ inj, where the bench injects runts and glitches: each pulse
// of inj, kept clear of the model's own edges, is one extra rising edge at clk_s. rst_n and en are driven as
// the chip's logic would drive them, asynchronously to the carrier. The input is at common mode (+m=0).
//
// Checks, each failure counted and printed with its case, time and what was seen:
//   forced   while rst_n or en is low: bias_en 0, int_rst 1, hold 1, ready 0, 1 ps after the pin falls and at
//            every later change and sample; both legs low from T_LEG after the pin fell (and whenever hold
//            has been high for T_LEG); the model's carrier clock does not rise with the bias off.
//   start    1 ps after rst_n and en are both high: bias_en 1, with int_rst 1, hold 1, ready 0.
//   release  int_rst and hold fall, and ready rises, in one time step, on a rising edge of clk_s, with
//            rst_n and en high, and within the window below; once released they stay so while awake.
//   window   counted in rises of the model's clock clk_m since the fresh start (the bench's runts not
//            counted); rise 1 begins the carrier's first period.
//            Earliest: N full carrier periods since rise 1, i.e. not before rise N + 1 (the architecture's
//            N clean carrier cycles from the fresh start).
//            Latest: rise N + 2. The synchroniser takes the first two rising edges at clk after the clear is
//            lifted and the counter the next N, so the edge that ends the N-th counted cycle is the
//            (N + 2)-th; every rise of clk_m is a rise of clk_s, and an injected runt can only add edges,
//            never remove one, so a later release is a fault (17.7 us after rise 1 at 0.96 MHz). A clean
//            start therefore releases at rise N + 2; the one edge between the bounds is the margin that a
//            single runt or glitch may take.
//   switch   from the second carrier cycle that starts after the release, while awake: each leg rises
//            once and falls once in every cycle (rise to rise of clk_m), each leg's duty within DUTY_TOL of
//            0.5, and the differential duty dA - dB within DIFF_TOL of 0 (with m = 0 the loop holds the
//            bridge's mean output at zero: (1 + dA - dB) / 2, the share of OUTA above OUTB, is 0.5).
//   unknown  no x or z on bias_en, int_rst, hold, ready, clk_m, leg_a, leg_b at any change or sample.
// DR9 ("a counter left part-way then releases the bridge early after the next EN, or a runt clock leaves
// hold low") is the window check on the start after each stop: en dropped before the carrier starts, in
// the synchroniser, at three points of the count, around the releasing edge and after release, en pulses
// shorter than a carrier period, rst_n mid-count, and runts with the clock stopped and at the start.
//
// Prints one line per case and, last, "failures = N"; the row seq_bench holds N at 0. The run ends at
// $finish; a watchdog ends a hung run as a failure.
//   iverilog -g2012 -o seq_bench.vvp rtl/wakeseq.sv model/loop.sv benches/seq_bench_tb.sv
//   vvp -n seq_bench.vvp +params=tests/cases/loop_tt.params +hmax=4e-9
`timescale 1ns / 1ps

module seq_bench_tb;
    localparam int  N         = 16;
    localparam real T_LEG     = 10.0;    // ns, pin low or hold high to both legs low: the model's step (4 ns
                                         // at most) and the driver's few ns
    localparam real T_CAR_MAX = 1500.0;  // ns, longest carrier period at any corner (0.79 MHz), with margin
    localparam real T_REL_MAX = 5000.0 + (N + 3) * T_CAR_MAX;  // ns, start to release, a hung-run guard
    localparam real DUTY_TOL  = 0.05;    // each leg's duty per cycle, about 0.5
    localparam real DIFF_TOL  = 0.005;   // dA - dB per cycle: 17 mV of the 3.3 V bridge's mean
    localparam real T_WATCH   = 1.5e6;   // ns, the whole run

    logic rst_n, en;
    logic inj;                            // the bench's runts and glitches
    logic clk_m;                          // the model's carrier clock
    wire  clk_s = clk_m ^ inj;            // the sequencer's clock
    logic bias_en, int_rst, hold, ready;
    logic leg_a, leg_b;
    wire  awake = rst_n & en;

    wakeseq #(.N(N)) dut (.rst_n, .en, .clk(clk_s), .bias_en, .int_rst, .hold, .ready);
    atimbre_loop u_loop (.bias_en, .int_rst, .hold, .clk(clk_m), .leg_a, .leg_b);

    // ---------------- failures ----------------
    int    failures = 0, case_fails = 0;
    string cur_case = "time_zero";
    string case_note = "";

    function automatic string us(input real t_ns);
        return $sformatf("%.4f us", t_ns / 1000.0);
    endfunction

    task automatic fail(input string what);
        failures++;
        case_fails++;
        if (case_fails <= 8)
            $display("FAIL %s at %s: %s", cur_case, us($realtime), what);
        else if (case_fails == 9)
            $display("FAIL %s: further failed checks of this case counted, not printed", cur_case);
    endtask

    // ---------------- bookkeeping of the fresh start ----------------
    real t_forced = 0.0;       // awake fell (time zero: forced from the start)
    real t_bias_off = 0.0;     // bias_en fell
    real t_hold_hi = 0.0;      // hold rose
    real t_clk_s = -1.0;       // latest rising edge at the sequencer's clk
    real t_awake = 0.0;        // latest fresh start
    int  n_rise = 0;           // rises of clk_m since the fresh start
    real t_rise1 = 0.0, t_rise_last = 0.0, t_per = 0.0;
    bit  rel_seen = 0;         // the release of this start has been seen
    bit  late_flagged = 0;
    real t_rel = 0.0;
    int  rel_rise = 0;
    real t_rel_chk = -1.0;

    always @(negedge awake) begin
        t_forced = $realtime;
        rel_seen = 0;
    end
    always @(posedge awake) begin
        t_awake = $realtime;
        n_rise = 0;
        rel_seen = 0;
        late_flagged = 0;
    end
    always @(negedge bias_en) t_bias_off = $realtime;
    always @(posedge hold)    t_hold_hi = $realtime;
    always @(posedge clk_s)   t_clk_s = $realtime;

    // ---------------- forced and start states ----------------
    task automatic check_forced(input string when);
        if (bias_en !== 1'b0 || int_rst !== 1'b1 || hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("%s: rst_n %b en %b but bias_en %b int_rst %b hold %b ready %b (want 0 1 1 0)",
                           when, rst_n, en, bias_en, int_rst, hold, ready));
    endtask

    task automatic check_legs(input string when);
        if (leg_a !== 1'b0 || leg_b !== 1'b0)
            fail($sformatf("%s: leg_a %b leg_b %b (want both low)", when, leg_a, leg_b));
    endtask

    always @(negedge awake) #0.001 if (!awake) check_forced("1 ps after rst_n or en fell");
    always @(negedge awake) #(T_LEG) if (!awake && $realtime - t_forced >= T_LEG) check_legs("held off");
    always @(posedge hold)  #(T_LEG) if (hold === 1'b1 && $realtime - t_hold_hi >= T_LEG) check_legs("hold high");
    always @(posedge awake) #0.001 if (awake && !rel_seen)
        if (bias_en !== 1'b1 || int_rst !== 1'b1 || hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("1 ps after the start: bias_en %b int_rst %b hold %b ready %b (want 1 1 1 0)",
                           bias_en, int_rst, hold, ready));
    always @(bias_en, int_rst, hold, ready) #0.001
        if (!awake && $realtime - t_forced >= 0.001) check_forced("an output moved while held off");

    always @(posedge leg_a or posedge leg_b) begin
        if (!awake && $realtime - t_forced > T_LEG)
            fail($sformatf("a leg rose %s after rst_n or en fell", us($realtime - t_forced)));
        if (hold === 1'b1 && $realtime - t_hold_hi > T_LEG)
            fail($sformatf("a leg rose with hold high for %s", us($realtime - t_hold_hi)));
    end

    // ---------------- unknowns and the periodic sample ----------------
    // $isunknown is given a packed vector, not the concatenation itself: Icarus 13 returns 1 for
    // $isunknown({a, b, c}) of three or more known one-bit variables (and 0 for the same bits in a vector)
    task automatic check_known(input string when);
        logic [6:0] outs;
        outs = {bias_en, int_rst, hold, ready, clk_m, leg_a, leg_b};
        if ($isunknown(outs))
            fail($sformatf("x/z %s: bias_en %b int_rst %b hold %b ready %b clk_m %b leg_a %b leg_b %b",
                           when, bias_en, int_rst, hold, ready, clk_m, leg_a, leg_b));
    endtask

    always @(bias_en, int_rst, hold, ready, clk_m, leg_a, leg_b) if ($realtime > 0.0) check_known("at a change");
    initial begin
        #0.001 check_known("at time zero");
        forever begin
            #50;
            check_known("at a sample");
            if (!awake && $realtime - t_forced >= 0.001) check_forced("sampled while held off");
            if (!awake && $realtime - t_forced >= T_LEG) check_legs("sampled while held off");
        end
    end

    // ---------------- the carrier and the release window ----------------
    // each leg's edges and high time in the running carrier cycle (rise to rise of clk_m)
    int  ea_r = 0, ea_f = 0, eb_r = 0, eb_f = 0;
    real ha = 0.0, hb = 0.0, ta_up = 0.0, tb_up = 0.0, t_cyc0 = 0.0;
    int  reg_cycles = 0;       // cycles judged since the latest release
    real da_min, da_max, db_min, db_max, dd_min, dd_max;

    always @(posedge leg_a) begin ea_r++; ta_up = $realtime; end
    always @(negedge leg_a) begin ea_f++; ha += $realtime - ta_up; end
    always @(posedge leg_b) begin eb_r++; tb_up = $realtime; end
    always @(negedge leg_b) begin eb_f++; hb += $realtime - tb_up; end

    always @(posedge clk_m) begin
        real tc, da, db;
        if (!bias_en && $realtime - t_bias_off > T_LEG)
            fail($sformatf("the carrier clock rose %s after bias_en fell", us($realtime - t_bias_off)));
        if (awake) begin
            n_rise++;
            if (n_rise == 1) t_rise1 = $realtime;
            else t_per = $realtime - t_rise_last;
            t_rise_last = $realtime;
            if (!rel_seen && !late_flagged && n_rise > N + 2) begin
                late_flagged = 1;
                fail($sformatf("no release by model rise %0d (%s after rise 1)", N + 2, us(t_rise_last - t_rise1)));
            end
        end
        // the cycle that ends here, if it began after the release and the state stayed awake
        if (leg_a) begin ha += $realtime - ta_up; ta_up = $realtime; end
        if (leg_b) begin hb += $realtime - tb_up; tb_up = $realtime; end
        tc = $realtime - t_cyc0;
        if (awake && rel_seen && t_cyc0 > t_rel && t_cyc0 > t_forced && tc > 0.0) begin
            da = ha / tc;
            db = hb / tc;
            reg_cycles++;
            if (da < da_min) da_min = da;
            if (da > da_max) da_max = da;
            if (db < db_min) db_min = db;
            if (db > db_max) db_max = db;
            if (da - db < dd_min) dd_min = da - db;
            if (da - db > dd_max) dd_max = da - db;
            if (ea_r != 1 || ea_f != 1 || eb_r != 1 || eb_f != 1)
                fail($sformatf("carrier cycle %0d after release: leg_a rose %0d fell %0d, leg_b rose %0d fell %0d (want 1 each)",
                               reg_cycles, ea_r, ea_f, eb_r, eb_f));
            if (da < 0.5 - DUTY_TOL || da > 0.5 + DUTY_TOL || db < 0.5 - DUTY_TOL || db > 0.5 + DUTY_TOL)
                fail($sformatf("carrier cycle %0d after release: duty A %.4f B %.4f (want 0.5 +- %.3f)",
                               reg_cycles, da, db, DUTY_TOL));
            if (da - db < -DIFF_TOL || da - db > DIFF_TOL)
                fail($sformatf("carrier cycle %0d after release: dA - dB %.5f (want within +- %.4f)",
                               reg_cycles, da - db, DIFF_TOL));
        end
        ea_r = 0; ea_f = 0; eb_r = 0; eb_f = 0; ha = 0.0; hb = 0.0; t_cyc0 = $realtime;
    end

    task automatic check_release(input real t0);
        if (int_rst !== 1'b0 || hold !== 1'b0 || ready !== 1'b1) begin
            fail($sformatf("release not in one step: int_rst %b hold %b ready %b (want 0 0 1)", int_rst, hold, ready));
            return;
        end
        if (!awake) begin
            fail("released with rst_n or en low");
            return;
        end
        if (t_clk_s != t0)
            fail($sformatf("released off a clock edge: the last rise of clk_s was %s before", us(t0 - t_clk_s)));
        if (rel_seen) begin
            fail("released twice in one start");
            return;
        end
        rel_seen = 1;
        t_rel = t0;
        rel_rise = n_rise;
        reg_cycles = 0;
        da_min = 1.0; da_max = 0.0; db_min = 1.0; db_max = 0.0; dd_min = 1.0; dd_max = -1.0;
        if (n_rise < N + 1)
            fail($sformatf("released at model rise %0d, %s after rise 1: earlier than %0d full carrier periods",
                           n_rise, us(t0 - t_rise1), N));
        else if (n_rise > N + 2)
            fail($sformatf("released at model rise %0d, %s after rise 1: later than rise %0d", n_rise,
                           us(t0 - t_rise1), N + 2));
        case_note = {case_note, $sformatf(" release at model rise %0d, %s after rise 1;", n_rise, us(t0 - t_rise1))};
    endtask

    // any one of the three moving towards release is judged once, 1 ps later
    always @(negedge int_rst or negedge hold or posedge ready)
        if ($realtime > 0.0 && t_rel_chk != $realtime) begin
            real t0;
            t0 = $realtime;
            t_rel_chk = t0;
            #0.001 check_release(t0);
        end
    // once released, nothing returns while awake
    always @(posedge int_rst or posedge hold or negedge ready)
        if ($realtime > 0.0) #0.001 if (awake && rel_seen)
            fail($sformatf("int_rst %b hold %b ready %b returned while awake", int_rst, hold, ready));

    // ---------------- stimulus ----------------
    task automatic begin_case(input string name);
        cur_case = name;
        case_fails = 0;
        case_note = "";
    endtask

    task automatic end_case;
        $display("case %-24s %s %0d failed checks;%s", cur_case, case_fails == 0 ? "pass" : "FAIL", case_fails,
                 case_note);
    endtask

    // wait for the k-th rise of clk_m since the fresh start
    task automatic wait_rise(input int k);
        fork
            wait (n_rise >= k);
            #(5000.0 + k * T_CAR_MAX);
        join_any
        disable fork;
        if (n_rise < k) fail($sformatf("the carrier did not reach rise %0d of this start (at rise %0d)", k, n_rise));
    endtask

    task automatic wait_release;
        fork
            wait (rel_seen);
            #(T_REL_MAX);
        join_any
        disable fork;
        if (!rel_seen && !late_flagged) fail("no release");
    endtask

    // k carrier cycles after the release: every one of them judged but the first
    task automatic regulate(input int k);
        int r0;
        r0 = reg_cycles;
        repeat (k) @(posedge clk_m);
        // read 1 ps after the k-th rise: the cycle that this rise closes is judged by the always block on
        // the same edge, which may run after this process resumes
        #0.001;
        if (reg_cycles < k - 1)
            fail($sformatf("%0d carrier cycles judged after release, want %0d", reg_cycles, k - 1));
        case_note = {case_note, $sformatf(" %0d cycles: dA %.4f-%.4f dB %.4f-%.4f dA-dB %.5f-%.5f;", reg_cycles,
                                          da_min, da_max, db_min, db_max, dd_min, dd_max)};
    endtask

    // one extra rising edge at clk_s, w ns wide
    task automatic runt(input real w);
        inj = 1'b1;
        #(w);
        inj = 1'b0;
    endtask

    // a full start from the held-off state, some cycles of switching, then en low
    task automatic full_start(input int cycles);
        en = 1'b1;
        wait_release;
        regulate(cycles);
        #413 en = 1'b0;
        #2000;
    endtask

    initial begin
        // rst_n low from time zero, the clock not running
        begin_case("power_on");
        rst_n = 1'b0; en = 1'b0; inj = 1'b0;
        #2000 rst_n = 1'b1;
        #1137 en = 1'b1;
        wait_release;
        regulate(8);
        // en falls after release at an arbitrary phase: both legs held low at once, the carrier stops
        #413 en = 1'b0;
        #3000;
        end_case;

        // en high while rst_n is low: nothing moves; rst_n released: a fresh start; then rst_n low after release
        begin_case("en_before_rstn");
        rst_n = 1'b0;
        #500 en = 1'b1;
        #3000 rst_n = 1'b1;
        wait_release;
        regulate(5);
        #333 rst_n = 1'b0;
        #2500 en = 1'b0;
        #500 rst_n = 1'b1;
        #1000;
        end_case;

        // en pulsed high for 400 ns, before the carrier starts; then high until the carrier's first rise and
        // dropped 300 ns after it, with the clock stopped part-way; then a start that must count afresh
        begin_case("en_short_high");
        en = 1'b1;
        #400 en = 1'b0;
        #3000 en = 1'b1;
        wait_rise(1);
        #300 en = 1'b0;
        #2500;
        full_start(4);
        end_case;

        // en low for 100 ns half-way to the carrier's start: the count runs from the second rise of en
        begin_case("en_toggle_pre_carrier");
        en = 1'b1;
        #500 en = 1'b0;
        #100 en = 1'b1;
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #2000;
        end_case;

        // en low for 250 ns just after the carrier's first rise, and after the second: in the synchroniser
        begin_case("en_toggle_sync");
        en = 1'b1;
        wait_rise(1);
        #200 en = 1'b0;
        #250 en = 1'b1;
        wait_rise(2);
        #200 en = 1'b0;
        #250;
        full_start(4);
        end_case;

        // en dropped for 3 us, the carrier stopped, with 2, 9 and 15 cycles counted (300 ns after rise 4, 11, 17)
        foreach_drop(4);
        foreach_drop(11);
        foreach_drop(17);

        // en low for 300 ns (shorter than a carrier period) after rise 9; after rise 13 of the next start, en
        // low for 3 ns, shorter than the model's step, which may not stop its carrier
        begin_case("en_short_low_count");
        en = 1'b1;
        wait_rise(9);
        #300 en = 1'b0;
        #300 en = 1'b1;
        wait_rise(13);
        #300 en = 1'b0;
        #3 en = 1'b1;
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #2000;
        end_case;

        // en dropped 2 ns before the rise that would release (the 18th); after a fresh start, 2 ns after the
        // releasing rise; then a full start
        begin_case("en_around_release");
        en = 1'b1;
        wait_rise(N + 1);
        #(t_per - 2.0) en = 1'b0;
        #3000 en = 1'b1;
        wait_release;
        #2 en = 1'b0;
        #3000;
        full_start(4);
        end_case;

        // rst_n low for 200 ns after the 9th rise, en high throughout
        begin_case("rstn_mid_count");
        en = 1'b1;
        wait_rise(9);
        #450 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #2000;
        end_case;

        // en dropped after rise 12; runts at clk with the carrier stopped (20 ns after en fell, as a dying
        // carrier would, then 200 ns apart): nothing moves, and the next start counts afresh; after its
        // release en falls again, with a runt 20 ns later
        begin_case("runts_clock_stopped");
        en = 1'b1;
        wait_rise(12);
        #300 en = 1'b0;
        #20 runt(3);
        #200 runt(3);
        #200 runt(3);
        #2000 en = 1'b1;
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #20 runt(3);
        #2000;
        end_case;

        // a 40 ns runt 150 ns after en rises, before the carrier's first clean edge (the start seen in the
        // carrier's development): the synchroniser takes it
        begin_case("runt_at_start");
        en = 1'b1;
        #150 runt(40);
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #2000;
        end_case;

        // a 3 ns low-going glitch 200 ns into the 8th carrier high phase: one extra edge in the count
        begin_case("glitch_mid_count");
        en = 1'b1;
        wait_rise(8);
        #200 runt(3);
        wait_release;
        regulate(4);
        #413 en = 1'b0;
        #2000;
        end_case;

        $display("failures = %0d", failures);
        $finish;
    end

    task automatic foreach_drop(input int r);
        begin_case($sformatf("en_drop_count_%0d", r));
        en = 1'b1;
        wait_rise(r);
        #300 en = 1'b0;
        #3000;
        full_start(4);
        end_case;
    endtask

    // a hung run is a failure
    initial begin
        #(T_WATCH);
        fail("watchdog: the run did not end");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
