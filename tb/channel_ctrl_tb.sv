// Self-checking testbench of channel_ctrl on the channel model

`timescale 1ns / 1ps

module channel_ctrl_tb;

    // Known misses: checks that fail on the RTL as it stands, each failure still counted
    localparam string KNOWN_MISSES = "";

    localparam real PERIOD_NS = 35.0;
    localparam real RAMP_DELAY_NS = 8.0;
    localparam real JUDGE_NS = 1000.0;
    // SETTLE's 100 periods before the N pass count from the first edge after the release, which
    // may come at once, so 99 whole periods; its 40 before the P pass count from an edge
    localparam real SETTLE_NS = 3465.0;
    localparam real PASS_SETTLE_NS = 1400.0;
    // 40 us from the start of the supply ramp, less the earliest release the datasheet allows
    localparam real CAL_LIMIT_NS = 34250.0;
    localparam real TRACK_NS = 300.0;
    localparam real WAIT_NS = 1000.0;
    localparam int ARM_EDGES = 6;
    localparam int LAST_EDGE = ARM_EDGES + 64;
    localparam int LINE_EDGES = 100;
    localparam int CAL_INDEX = 32;
    localparam int MIDSCALE = 16;
    localparam real VR0_V = 0.4;
    localparam real BUS_STEP_V = 0.0375;
    localparam real LEVEL_TOLERANCE_V = 1e-6;
    localparam int LOAD_NOISE_CYCLES = 300;
    localparam int CAL_CYCLES = 2000;
    localparam int MAX_CYCLES = 60000;

    logic qck = 1'b0;
    logic rst_n = 1'b0;
    logic load = 1'b0;
    logic [7:0] di = 8'd0;
    logic [5:0] dco = 6'd0;
    logic decision, hold, sel_a, sel_b, cal_en, strobe, swap, force_n, force_p, half, cal_done;
    logic [4:0] trim;
    real vrn, vrp, out;
    real dco_shift_ns = 0.0;

    string suite;
    string case_name = "setup";
    real error_limit_mv = -1.0;
    int expected_passes;
    int expected_state;
    int expected_first_code;
    int expected_second_code;
    int failures = 0;
    int misses = 0;
    int cycles_total = 0;

    channel_ctrl dut (
        .qck(qck), .rst_n(rst_n), .load(load), .di(di), .dco(dco), .decision(decision),
        .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .cal_en(cal_en), .strobe(strobe), .swap(swap),
        .force_n(force_n), .force_p(force_p), .trim(trim), .half(half), .cal_done(cal_done)
    );

    channel_model model (
        .vrn(vrn), .vrp(vrp), .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .trim(trim), .half(half),
        .cal_en(cal_en), .swap(swap), .strobe(strobe), .force_n(force_n), .force_p(force_p), .out(out),
        .decision(decision)
    );

    always #(PERIOD_NS / 2) qck = ~qck;

    // both paths forced
    always @(force_n or force_p)
        if (force_n === 1'b1 && force_p === 1'b1)
            fail("force_n and force_p both high");

    // cycle limit
    always @(posedge qck) begin
        cycles_total++;
        if (cycles_total > MAX_CYCLES) begin
            fail($sformatf("the bench ran past %0d cycles", MAX_CYCLES));
            finish();
        end
    end

    function automatic real bus_v(input int index);
        return VR0_V + index * BUS_STEP_V;
    endfunction

    // bus index and count after rising edge e of a line, the load being edge 0
    function automatic int ramp_after(input int e);
        if (e <= ARM_EDGES)
            return 0;
        return e < LAST_EDGE ? e - ARM_EDGES : 64;
    endfunction

    function automatic logic [5:0] count_after(input int e);
        if (e <= ARM_EDGES || e > LAST_EDGE)
            return 6'd0;
        return (e - ARM_EDGES) % 64;
    endfunction

    // reporting
    task automatic start_case(input string name);
        case_name = name;
        $display("ctrl: case %s", name);
    endtask

    task automatic fail(input string reason);
        failures++;
        $display("ctrl: FAIL %s: %s", case_name, reason);
    endtask

    task automatic miss(input string check, input string reason);
        failures++;
        misses++;
        $display("ctrl: FAIL %s: %s (known miss %s)", case_name, reason, check);
    endtask

    task automatic finish;
        if (KNOWN_MISSES != "")
            $display("ctrl: known misses %s, %0d of the failures", KNOWN_MISSES, misses);
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic expect_reset_values(input string moment);
        if (hold !== 1'b0 || sel_a !== 1'b0 || sel_b !== 1'b0 || cal_en !== 1'b0 || strobe !== 1'b0
                || swap !== 1'b0 || force_n !== 1'b0 || force_p !== 1'b0 || trim !== MIDSCALE || half !== 1'b0
                || cal_done !== 1'b0)
            fail($sformatf({"%s: hold %b sel %b%b cal_en %b strobe %b swap %b force %b%b trim %b half %b cal_done %b,",
                            " not the reset values"}, moment, hold, sel_a, sel_b, cal_en, strobe, swap, force_n,
                           force_p, trim, half, cal_done));
    endtask

    task automatic reset_now(input string where);
        #7;
        rst_n = 1'b0;
        #1;
        expect_reset_values({"1 ns after rst_n fell ", where});
        repeat (3) @(posedge qck);
        #1;
        expect_reset_values({"three edges after rst_n fell ", where});
    endtask

    // Releases rst_n and follows the search edge by edge against a successive approximation of
    // its own. With stop_cycle above 0 it leaves after that many edges and judges nothing at the end.
    // The path changes with the hold's fall after a pass's last strobe, since that edge starts the
    // next pass's first step, and both paths are released with cal_done.
    task automatic calibrate(input int stop_cycle);
        int cycles, step, trial, weight, first_code, expected_code, passes, held_state, steps, short_tracks;
        int enable_low, selector_high, half_high, bad_strobes, path_wrong;
        bit second, repeated, done, above, was_hold, was_strobe, on_p, expect_n, expect_p, p_first;
        string first_path_wrong;
        int strobes_in_step;
        real release_ns, edge_ns, fall_ns, rise_ns, shortest_ns, error_mv, p_start_ns;
        logic [4:0] held_trim;

        vrn = bus_v(CAL_INDEX);
        vrp = bus_v(CAL_INDEX + 1);
        dco = 6'd0;
        load = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(negedge qck);
        rst_n = 1'b1;
        release_ns = $realtime;
        fall_ns = release_ns;
        rise_ns = release_ns;
        if (trim !== MIDSCALE || half !== 1'b0)
            fail($sformatf("trim %b half %b at the release of rst_n, not midscale with the half cell off", trim, half));
        if (force_n !== 1'b0 || force_p !== 1'b0)
            fail($sformatf("force_n %b force_p %b at the release of rst_n, not free steering", force_n, force_p));

        cycles = 0;
        step = 0;
        trial = MIDSCALE;
        first_code = 0;
        passes = 0;
        steps = 0;
        short_tracks = 0;
        shortest_ns = 1e9;
        enable_low = 0;
        selector_high = 0;
        half_high = 0;
        bad_strobes = 0;
        path_wrong = 0;
        strobes_in_step = 0;
        second = 1'b0;
        repeated = 1'b0;
        done = 1'b0;
        on_p = 1'b0;
        p_first = 1'b0;
        p_start_ns = 0.0;
        was_hold = 1'b0;
        was_strobe = 1'b0;
        held_trim = trim;

        while (cal_done !== 1'b1 && cycles < CAL_CYCLES && (stop_cycle == 0 || cycles < stop_cycle)) begin
            @(posedge qck);
            edge_ns = $realtime;
            #1;
            cycles++;

            // loads, which must be ignored until cal_done
            if (cycles <= LOAD_NOISE_CYCLES && cycles % 5 == 0) begin
                load <= #(PERIOD_NS / 2 - 1) 1'b1;
                di <= #(PERIOD_NS / 2 - 1) 8'hff;
                load <= #(1.5 * PERIOD_NS - 1) 1'b0;
            end

            if (cal_done !== 1'b1) begin
                enable_low += cal_en !== 1'b1;
                selector_high += sel_a !== 1'b0 || sel_b !== 1'b0;
                half_high += half !== 1'b0 && !done;
            end

            // hold rises: one step's trial code
            if (hold === 1'b1 && !was_hold) begin
                steps++;
                if (steps == 1) begin
                    if (edge_ns - release_ns < SETTLE_NS + TRACK_NS)
                        fail($sformatf("first hold %.0f ns after rst_n rose, under %.0f ns", edge_ns - release_ns,
                                       SETTLE_NS + TRACK_NS));
                end else if (p_first) begin
                    p_first = 1'b0;
                    if (edge_ns - p_start_ns < PASS_SETTLE_NS + TRACK_NS)
                        fail($sformatf("first hold of the P pass %.0f ns after its path was forced, under %.0f ns",
                                       edge_ns - p_start_ns, PASS_SETTLE_NS + TRACK_NS));
                end else if (edge_ns - fall_ns < TRACK_NS) begin
                    short_tracks++;
                    if (edge_ns - fall_ns < shortest_ns)
                        shortest_ns = edge_ns - fall_ns;
                end
                if (done)
                    fail($sformatf("search step %0d after both passes ended", steps));
                else if (trim !== trial[4:0] || swap !== second)
                    fail($sformatf("pass %0d step %0d: trim %0d swap %b, expected trim %0d swap %b",
                                   passes + 1, step + 1, trim, swap, trial, second));
                rise_ns = edge_ns;
                held_trim = trim;
                strobes_in_step = 0;
            end

            if (hold === 1'b0 && was_hold) begin
                fall_ns = edge_ns;
                bad_strobes += strobes_in_step != 1;
                if (second && !on_p) begin
                    p_first = 1'b1;
                    p_start_ns = edge_ns;
                end
                on_p = second;
            end

            // strobe: the decision is latched on its rising edge
            if (strobe === 1'b1 && !was_strobe) begin
                strobes_in_step++;
                if (hold !== 1'b1)
                    fail($sformatf("strobe with hold %b", hold));
                else if (edge_ns - rise_ns < WAIT_NS)
                    fail($sformatf("strobe %.0f ns after the hold, under %.0f ns", edge_ns - rise_ns, WAIT_NS));
                if (trim !== held_trim)
                    fail($sformatf("trim moved from %0d to %0d while held", held_trim, trim));
                if ($isunknown(decision))
                    fail("decision unknown after the strobe");

                above = decision ^ second;
                weight = MIDSCALE >> step;
                if (above)
                    trial -= weight;
                if (step < 4) begin
                    trial += weight / 2;
                    step++;
                end else begin
                    passes++;
                    $display("ctrl: pass %0d, swap %b force_n %b force_p %b, ends at code %0d", passes, swap,
                             force_n, force_p, trial);
                    if ((trial == 0 || trial == 31) && !repeated)
                        repeated = 1'b1;
                    else begin
                        expected_code = second ? expected_second_code : expected_first_code;
                        if (trial != expected_code)
                            fail($sformatf("pass %0d ends at code %0d, expected %0d on the %s path", passes, trial,
                                           expected_code, second ? "P" : "N"));
                        if (!second) begin
                            first_code = trial;
                            second = 1'b1;
                            repeated = 1'b0;
                        end else begin
                            held_state = first_code + trial + 1;
                            done = 1'b1;
                        end
                    end
                    trial = MIDSCALE;
                    step = 0;
                end
            end

            // input path of the pass
            expect_n = cal_done !== 1'b1 && !on_p;
            expect_p = cal_done !== 1'b1 && on_p;
            if (force_n !== expect_n || force_p !== expect_p || swap !== expect_p) begin
                if (path_wrong == 0)
                    first_path_wrong = $sformatf("edge %0d, pass %0d step %0d: force %b%b swap %b, expected %b%b %b",
                                                 cycles, passes + 1, step + 1, force_n, force_p, swap, expect_n,
                                                 expect_p, expect_p);
                path_wrong++;
            end

            was_hold = hold === 1'b1;
            was_strobe = strobe === 1'b1;
        end

        if (enable_low > 0)
            fail($sformatf("cal_en low on %0d edges of the search", enable_low));
        if (selector_high > 0)
            fail($sformatf("sel_a or sel_b high on %0d edges of the search", selector_high));
        if (half_high > 0)
            fail($sformatf("half cell on during %0d edges of the search", half_high));
        if (bad_strobes > 0)
            fail($sformatf("%0d search steps did not strobe exactly once", bad_strobes));
        if (path_wrong > 0)
            fail($sformatf("input path off the pass on %0d edges, first at %s", path_wrong, first_path_wrong));
        if (stop_cycle > 0 && cycles == stop_cycle)
            return;

        if (cal_done !== 1'b1) begin
            fail($sformatf("cal_done still low %0d cycles after rst_n rose", CAL_CYCLES));
            finish();
        end

        // cal_done
        if ($realtime - release_ns > CAL_LIMIT_NS)
            fail($sformatf("cal_done %.0f ns after rst_n rose, over %.0f ns", $realtime - release_ns, CAL_LIMIT_NS));
        if (short_tracks > 0)
            miss("track_time", $sformatf("%0d of %0d search steps tracked %.0f ns, under %.0f ns",
                                         short_tracks, steps, shortest_ns, TRACK_NS));
        if (!done)
            fail($sformatf("cal_done after %0d passes, before the search ended", passes));
        else if (2 * trim + half !== held_state)
            fail($sformatf("held trim %0d half %b, expected half steps %0d from the pass codes", trim, half, held_state));
        if (passes != expected_passes)
            fail($sformatf("%0d passes, expected %0d", passes, expected_passes));
        if (2 * trim + half !== expected_state)
            fail($sformatf("held %0d half steps, expected %0d", 2 * trim + half, expected_state));
        if (cal_en !== 1'b0 || swap !== 1'b0 || force_n !== 1'b0 || force_p !== 1'b0 || hold !== 1'b0
                || strobe !== 1'b0)
            fail($sformatf("cal_en %b swap %b force %b%b hold %b strobe %b with cal_done high", cal_en, swap, force_n,
                           force_p, hold, strobe));
        if (sel_a !== 1'b0 || sel_b !== 1'b0)
            fail("a code loaded during the search reached the selector");

        #5;
        error_mv = 1e3 * (out - vrn);
        $display("ctrl: calibrated in %0d cycles, trim %0d half %b, error %.4f mV", cycles, trim, half, error_mv);
        if (error_limit_mv >= 0.0 && (error_mv > error_limit_mv || error_mv < -error_limit_mv))
            fail($sformatf("error %.4f mV at the calibration level after trim, over %.4f mV", error_mv, error_limit_mv));
    endtask

    // One line from the load: hold on edge m+1 after T1, the selector from di[1:0] throughout, and
    // the output judged 1 us after edge 64. A line cut short by the next load is not judged.
    task automatic line(input logic [7:0] code, input int edges);
        int hold_edge;
        bit hold_wrong, selector_wrong, path_wrong;
        real ideal_v;

        hold_edge = ARM_EDGES + 1 + code[7:2];
        hold_wrong = 1'b0;
        selector_wrong = 1'b0;
        path_wrong = 1'b0;
        @(negedge qck);
        load = 1'b1;
        di = code;
        for (int e = 0; e < edges; e++) begin
            @(posedge qck);
            vrn <= #(RAMP_DELAY_NS) bus_v(ramp_after(e));
            vrp <= #(RAMP_DELAY_NS) bus_v(ramp_after(e) + 1);
            dco <= #(PERIOD_NS / 2 + dco_shift_ns) count_after(e);
            #1;
            if (e == 0) begin
                load <= #(PERIOD_NS / 2 - 1) 1'b0;
                di <= #(PERIOD_NS / 2 - 1) ~code;
            end

            if (hold !== (e >= hold_edge) && !hold_wrong) begin
                fail($sformatf("code %0d: hold %b on edge %0d of the line, expected to rise on edge %0d",
                               code, hold, e, hold_edge));
                hold_wrong = 1'b1;
            end
            if ({sel_a, sel_b} !== code[1:0] && !selector_wrong) begin
                fail($sformatf("code %0d: sel_a sel_b %b%b on edge %0d of the line", code, sel_a, sel_b, e));
                selector_wrong = 1'b1;
            end
            if ((force_n !== 1'b0 || force_p !== 1'b0) && !path_wrong) begin
                fail($sformatf("code %0d: force_n %b force_p %b on edge %0d of the line, not free steering", code,
                               force_n, force_p, e));
                path_wrong = 1'b1;
            end

            // judging instant
            if (e == LAST_EDGE + $rtoi(JUDGE_NS / PERIOD_NS)) begin
                #(JUDGE_NS - (e - LAST_EDGE) * PERIOD_NS - 1);
                ideal_v = VR0_V + code * BUS_STEP_V / 4;
                if (out > ideal_v + LEVEL_TOLERANCE_V || out < ideal_v - LEVEL_TOLERANCE_V)
                    fail($sformatf("code %0d: output %.6f V 1 us after edge 64, ideal %.6f V", code, out, ideal_v));
            end
        end
    endtask

    task automatic lines_suite;
        start_case("calibration_with_loads");
        calibrate(0);

        start_case("every_code");
        for (int code = 0; code < 256; code++)
            line(code, LINE_EDGES);

        start_case("zero_after_full_scale");
        line(8'd255, LINE_EDGES);
        line(8'd0, LINE_EDGES);

        start_case("count_late");
        dco_shift_ns = 5.0;
        for (int m = 0; m < 64; m++)
            line(4 * m + m % 4, LINE_EDGES);

        start_case("count_early");
        dco_shift_ns = -5.0;
        for (int m = 0; m < 64; m++)
            line(4 * m + m % 4, LINE_EDGES);
        dco_shift_ns = 0.0;

        // the second load comes well after each first line's hold
        start_case("load_while_holding");
        line(8'd17, 40);
        line(8'd230, LINE_EDGES);
        line(8'd252, LAST_EDGE + 5);
        line(8'd2, LINE_EDGES);

        start_case("reset_in_first_pass");
        calibrate(150);
        if (swap !== 1'b0 || force_n !== 1'b1)
            fail("the search is not in its first pass on the N path at the reset");
        reset_now("in the first pass");
        calibrate(0);
        line(8'd140, LINE_EDGES);

        start_case("reset_in_search");
        calibrate(320);
        if (swap !== 1'b1 || force_p !== 1'b1)
            fail("the search is not in its second pass on the P path at the reset");
        reset_now("in the search");
        calibrate(0);
        line(8'd77, LINE_EDGES);

        start_case("reset_in_line");
        line(8'd9, 40);
        reset_now("in a line");
        calibrate(0);
        line(8'd201, LINE_EDGES);
    endtask

    initial begin
        if (!$value$plusargs("suite=%s", suite))
            $fatal(1, "channel_ctrl_tb: no +suite=lines or +suite=search");
        void'($value$plusargs("error_limit_mv=%f", error_limit_mv));
        if (!$value$plusargs("expected_passes=%d", expected_passes)
                || !$value$plusargs("expected_state=%d", expected_state)
                || !$value$plusargs("expected_first_code=%d", expected_first_code)
                || !$value$plusargs("expected_second_code=%d", expected_second_code))
            $fatal(1, "channel_ctrl_tb: the expected passes, state and pass codes are needed as plusargs");
        vrn = bus_v(CAL_INDEX);
        vrp = bus_v(CAL_INDEX + 1);

        if (suite == "lines")
            lines_suite();
        else if (suite == "search") begin
            if (!$value$plusargs("case_name=%s", case_name))
                $fatal(1, "channel_ctrl_tb: a search case needs +case_name=NAME");
            start_case(case_name);
            calibrate(0);
        end else
            $fatal(1, "channel_ctrl_tb: unknown suite %s", suite);
        finish();
    end

endmodule
