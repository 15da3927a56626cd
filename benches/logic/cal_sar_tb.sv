`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real HALF_NS = 25.0;
    localparam real PERIOD_NS = 2.0 * HALF_NS;
    localparam real DECIDE_NS = 10.0;
    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam int STEP_NA = 250;
    // rising edges from the request to cal_done: after reset or en, and after cal_start
    localparam int CAL_EDGES = 27;
    localparam int START_EDGES = 29;
    localparam int CAL_LIMIT = 40;
    localparam int HOLD_EDGES = 40;
    // rising edges from the start of a search to its commit, and gain_low change times in and around a search
    localparam int COMMIT_EDGES = 25;
    localparam int GAIN_POINTS = 2 * (COMMIT_EDGES + 1) + 5;
    localparam int AWAIT_LIMIT = 400;
    localparam int EDGE_LIMIT = 200000;
    localparam real TIME_LIMIT_NS = 20.0e6;
    // codes that differ in every bit, so a mix of the two is seen
    localparam logic [4:0] OLD_CODE = 5'b01010;
    localparam logic [4:0] NEW_CODE = 5'b10101;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b1;
    logic       cal_start = 1'b0;
    logic       gain_low = 1'b0;
    logic       cmp_out = 1'b0;
    logic [4:0] code;
    logic       cal_done, rep_en, sample, step, cmp_clk, low_gain;

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .en(en), .cal_start(cal_start), .gain_low(gain_low), .cmp_out(cmp_out),
        .code(code), .cal_done(cal_done), .rep_en(rep_en), .sample(sample), .step(step), .cmp_clk(cmp_clk),
        .low_gain(low_gain)
    );

    // clock, stopped in whichever level it holds when clock_on falls
    logic clock_on = 1'b1;

    always #(HALF_NS) if (clock_on) clk = !clk;

    // replica and comparator: the trial code keeps its bit while its current is at or below the balance
    int target = 0;
    int trial_na;
    int balance_na;

    // A mode change steps the supply current by about 6 mA and moves the balance by several codes. The replica
    // settles in the mode held as rep_en rises, so a change of low_gain within the search leaves the balance off.
    localparam int GAIN_SHIFT = 6;
    logic search_gain = 1'b0;
    real  search_ns = -1.0;
    int   gain_shift;

    always @(posedge rep_en) begin
        search_ns = $realtime;
        #1 search_gain = low_gain;
    end

    assign gain_shift = rep_en !== 1'b1 || low_gain === search_gain ? 0 : low_gain === 1'b1 ? -GAIN_SHIFT : GAIN_SHIFT;
    assign trial_na   = int'(code) * STEP_NA;
    assign balance_na = (target + gain_shift) * STEP_NA;

    always @(posedge cmp_clk) cmp_out <= #(DECIDE_NS) (trial_na <= balance_na);

    // edge, compare and cal_done records
    int  edges = 0;
    int  mark = 0;
    int  compares = 0;
    real edge_time = 0.0;
    real done_time = -1.0;

    always @(posedge clk) begin
        edges++;
        edge_time = $realtime;
    end

    always @(posedge cmp_clk) compares++;
    always @(posedge cal_done) done_time = $realtime;

    // checks
    int checks = 0;
    int failures = 0;
    string scene = "";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns, %s: %s", $realtime, scene, what);
        end
    endtask

    function automatic bit known();
        return (^{code, cal_done, rep_en, sample, step, cmp_clk, low_gain}) !== 1'bx;
    endfunction

    function automatic bit idle_controls();
        return rep_en === 1'b0 && sample === 1'b0 && step === 1'b0 && cmp_clk === 1'b0;
    endfunction

    function automatic string outputs();
        return $sformatf("code=%b cal_done=%b rep_en=%b sample=%b step=%b cmp_clk=%b low_gain=%b",
                         code, cal_done, rep_en, sample, step, cmp_clk, low_gain);
    endfunction

    // monitors, sampled 1 ns after every clock edge
    int         unknown_samples = 0;
    int         moved_samples = 0;
    int         gain_moved_samples = 0;
    bit         held_done = 1'b0;
    logic [4:0] held_code = '0;
    logic       held_gain = 1'b0;
    bit         reset_seen = 1'b1;

    // The mode may move only at an edge with cal_done high on both sides, or with a reset between the samples.
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        #1;
        if (!known()) begin
            unknown_samples++;
            $display("FAIL %0.3f ns, %s: unknown output, %s", $realtime, scene, outputs());
        end
        if (held_done && cal_done === 1'b1 && code !== held_code) begin
            moved_samples++;
            $display("FAIL %0.3f ns, %s: code moved from %b to %b under cal_done", $realtime, scene, held_code, code);
        end
        if (!reset_seen && low_gain !== held_gain && !(held_done && cal_done === 1'b1)) begin
            gain_moved_samples++;
            $display("FAIL %0.3f ns, %s: low_gain moved from %b to %b without cal_done", $realtime, scene, held_gain,
                     low_gain);
        end
        held_done = cal_done === 1'b1;
        held_code = code;
        held_gain = low_gain;
        reset_seen = rst_n !== 1'b1;
    end

    // run bounds
    always @(posedge clk)
        if (edges > EDGE_LIMIT) begin
            $display("FAIL logic bench: more than %0d clock edges", EDGE_LIMIT);
            $fatal(1, "edge limit");
        end

    initial begin
        #(TIME_LIMIT_NS);
        $display("FAIL logic bench: simulation time passed %0.0f ns", TIME_LIMIT_NS);
        $fatal(1, "time limit");
    end

    // stimulus
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic skip(input int count);
        repeat (count) next_edge();
    endtask

    task automatic after_edge(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
    endtask

    // Steps edge by edge until cal_done rises after having been low.
    task automatic finish(input int limit);
        bit seen_low;
        bit done;
        int count;
        seen_low = cal_done !== 1'b1;
        done = 1'b0;
        count = 0;
        while (count < limit && !done) begin
            next_edge();
            count++;
            if (cal_done !== 1'b1) seen_low = 1'b1;
            else if (seen_low) done = 1'b1;
        end
    endtask

    // Steps a number of edges and counts falls of cal_done, each of which starts a calibration.
    task automatic watch(input int count, output int starts);
        bit was_done;
        starts = 0;
        was_done = cal_done === 1'b1;
        repeat (count) begin
            next_edge();
            if (was_done && cal_done !== 1'b1) starts++;
            was_done = cal_done === 1'b1;
        end
    endtask

    // Returns at the edge where cmp_clk rises (or falls) for the given bit, counted from the call.
    bit reached;

    task automatic await_bit(input int index, input bit falling);
        reached = 1'b0;
        fork
            begin
                repeat (5 - index)
                    if (falling) @(negedge cmp_clk);
                    else @(posedge cmp_clk);
                reached = 1'b1;
            end
            repeat (AWAIT_LIMIT) @(posedge clk);
        join_any
        disable fork;
        check(reached, $sformatf("cmp_clk never %s for bit %0d", falling ? "fell" : "rose", index));
    endtask

    task automatic check_result(input logic [4:0] expected_code, input int expected_edges);
        int taken;
        taken = edges - mark;
        check(taken == expected_edges, $sformatf("cal_done rose %0d edges after the request, expected %0d", taken,
                                                 expected_edges));
        check(taken <= CAL_LIMIT, $sformatf("calibration took %0d edges, limit %0d", taken, CAL_LIMIT));
        check(code === expected_code && cal_done === 1'b1,
              $sformatf("result %b, expected %b with cal_done, %s", code, expected_code, outputs()));
        check(done_time == edge_time, $sformatf("cal_done rose at %0.3f ns, clock edge at %0.3f ns", done_time,
                                                edge_time));
        check(idle_controls(), $sformatf("replica controls active after the result, %s", outputs()));
    endtask

    task automatic check_held(input logic [4:0] expected_code);
        int starts;
        watch(HOLD_EDGES, starts);
        check(starts == 0 && code === expected_code && cal_done === 1'b1,
              $sformatf("result not held, %0d calibrations followed, %s", starts, outputs()));
    endtask

    // reset released 10 ns after an edge, with en high; a gain level of 0 or 1 also sets gain_low and checks
    // that reset clears the mode at once
    task automatic reset_pulse(input logic [4:0] found, input int gain_level = -1);
        after_edge(10.0);
        rst_n = 1'b0;
        if (gain_level >= 0) begin
            #1;
            check(low_gain === 1'b0, $sformatf("mode not cleared by reset, %s", outputs()));
            gain_low = gain_level[0];
        end
        en = 1'b1;
        cal_start = 1'b0;
        skip(2);
        target = int'(found);
        compares = 0;
        after_edge(10.0);
        rst_n = 1'b1;
        mark = edges;
    endtask

    task automatic power_on(input logic [4:0] found);
        reset_pulse(found);
        finish(CAL_LIMIT);
        check(edges - mark == CAL_EDGES && code === found && cal_done === 1'b1,
              $sformatf("power-on calibration to %b: %0d edges, %s", found, edges - mark, outputs()));
    endtask

    task automatic request(input logic [4:0] found);
        target = int'(found);
        compares = 0;
        after_edge(10.0);
        cal_start = 1'b1;
        mark = edges;
        skip(3);
        cal_start = 1'b0;
    endtask

    function automatic real glitch_width(input int index);
        case (index)
            0: return 2.0;
            1: return 5.0;
            2: return 10.0;
            3: return 20.0;
            default: return 30.0;
        endcase
    endfunction

    function automatic real fall_offset_ps(input int index);
        case (index)
            0: return -26000.0;
            1: return -1000.0;
            2: return -100.0;
            3: return -3.0;
            4: return -2.0;
            5: return -1.0;
            6: return 0.0;
            7: return 1.0;
            8: return 2.0;
            9: return 3.0;
            10: return 100.0;
            11: return 1000.0;
            12: return 24000.0;
            default: return 26000.0;
        endcase
    endfunction

    // cases
    task automatic every_target();
        for (int found = 0; found < 32; found++) begin
            scene = $sformatf("search after reset, target %0d", found);
            reset_pulse(5'(found));
            finish(CAL_LIMIT);
            check_result(5'(found), CAL_EDGES);
            check(compares == 5, $sformatf("%0d compares, expected 5", compares));
            check_held(5'(found));

            scene = $sformatf("search after cal_start, target %0d", 31 - found);
            request(5'(31 - found));
            finish(CAL_LIMIT);
            check_result(5'(31 - found), START_EDGES);
            check(compares == 5, $sformatf("%0d compares, expected 5", compares));
            check_held(5'(31 - found));
        end
    endtask

    // The RTL acts on a rise of cal_start at the third clock edge after it, through its synchroniser, and drops it
    // if the search is busy then. A rise in the last two cycles of a search is seen idle and queues one more search.
    task automatic start_while_busy();
        int starts;
        bit queued;
        for (int rise = 1; rise <= CAL_EDGES; rise++) begin
            scene = $sformatf("cal_start after edge %0d of a search after reset", rise);
            queued = rise >= CAL_EDGES - 2;
            reset_pulse(5'd9);
            fork
                begin
                    repeat (rise) @(posedge clk);
                    #10;
                    cal_start = 1'b1;
                    repeat (3) @(posedge clk);
                    #10;
                    cal_start = 1'b0;
                end
                finish(CAL_LIMIT);
            join
            check(edges - mark >= CAL_EDGES && code === 5'd9 && cal_done === 1'b1,
                  $sformatf("first search, %s", outputs()));
            target = 22;
            watch(2 * CAL_LIMIT, starts);
            check(starts == int'(queued), $sformatf("%0d calibrations followed, expected %0d", starts, queued));
            check(code === (queued ? 5'd22 : 5'd9) && cal_done === 1'b1, $sformatf("final %s", outputs()));
        end

        scene = "cal_start during a search started by cal_start";
        power_on(5'd4);
        request(5'd27);
        skip(10);
        cal_start = 1'b1;
        skip(2);
        cal_start = 1'b0;
        finish(CAL_LIMIT);
        check_result(5'd27, START_EDGES);
        watch(2 * CAL_LIMIT, starts);
        check(starts == 0 && code === 5'd27, $sformatf("%0d calibrations followed, %s", starts, outputs()));

        // a rise of cal_start with en low is no request, whether it falls before the wake or is held through it
        for (int held = 0; held < 2; held++) begin
            scene = held != 0 ? "cal_start raised with en low and held through the wake"
                              : "cal_start pulsed with en low";
            power_on(5'd11);
            target = 24;
            after_edge(10.0);
            en = 1'b0;
            skip(4);
            cal_start = 1'b1;
            skip(4);
            if (held == 0) cal_start = 1'b0;
            skip(4);
            check(code === 5'd11 && cal_done === 1'b1 && idle_controls(), $sformatf("asleep, %s", outputs()));
            after_edge(10.0);
            en = 1'b1;
            watch(2 * CAL_LIMIT, starts);
            check(starts == 0 && code === 5'd11 && cal_done === 1'b1,
                  $sformatf("%0d calibrations after the wake, %s", starts, outputs()));
            cal_start = 1'b0;
            skip(4);
        end
    endtask

    // en falls around the edge that stores bit 0 with the valid bit, and around the commit edge two periods later
    task automatic fall_at_commit();
        real offset_ns;
        real edge_ns;
        int starts;
        bit commit;
        bit committed;
        for (int which = 0; which < 2; which++)
            for (int index = 0; index < 14; index++) begin
                commit = which == 1;
                offset_ns = fall_offset_ps(index) / 1000.0;
                scene = $sformatf("en falls %0.3f ns from the %s edge", offset_ns, commit ? "commit" : "store");
                power_on(OLD_CODE);
                request(NEW_CODE);

                // bit 1 compare, then four periods to the store edge
                await_bit(1, 1'b1);
                edge_ns = $realtime + 4.0 * PERIOD_NS + (commit ? 2.0 * PERIOD_NS : 0.0);
                #(edge_ns + offset_ns - $realtime);
                en = 1'b0;

                #100;
                committed = code === NEW_CODE;
                check(known() && (code === OLD_CODE || code === NEW_CODE),
                      $sformatf("code is neither the old %b nor the new %b, %s", OLD_CODE, NEW_CODE, outputs()));
                check(cal_done === 1'b1, $sformatf("cal_done low with both codes complete, %s", outputs()));
                check(offset_ns == 0.0 || committed == (commit && offset_ns > 0.0),
                      $sformatf("en low %s the edge left the %s code", offset_ns > 0.0 ? "after" : "before",
                                committed ? "new" : "old"));
                check(idle_controls(), $sformatf("search not cleared with en low, %s", outputs()));
                #210;
                check(code === (committed ? NEW_CODE : OLD_CODE) && cal_done === 1'b1,
                      $sformatf("code moved with en low, %s", outputs()));

                en = 1'b1;
                watch(CAL_LIMIT, starts);
                check(starts == int'(!committed), $sformatf("%0d calibrations after en rose, expected %0d", starts,
                                                           !committed));
                check(code === NEW_CODE && cal_done === 1'b1, $sformatf("final %s", outputs()));
            end
    endtask

    // Short low pulses of en in each bit, before a valid code exists and after. Each pulse starts from the edge
    // where cmp_clk rises: with clk high, with clk low, across the falling edge or across the compare edge.
    task automatic glitches();
        real width;
        real start_ns;
        logic [4:0] previous;
        logic valid;
        bit recalibrate;
        for (int pass = 0; pass < 2; pass++)
            for (int index = 4; index >= 0; index--)
                for (int place = 0; place < 4; place++)
                    for (int size = 0; size < 5; size++) begin
                        recalibrate = pass == 1;
                        width = glitch_width(size);
                        case (place)
                            0: start_ns = 5.0;
                            1: start_ns = 27.0;
                            2: start_ns = HALF_NS - width / 2.0;
                            default: start_ns = PERIOD_NS - width / 2.0;
                        endcase
                        scene = $sformatf("%0.0f ns en pulse %0.1f ns after the bit %0d strobe of a %s", width,
                                          start_ns, index, recalibrate ? "recalibration" : "search after reset");
                        if (recalibrate) begin
                            power_on(OLD_CODE);
                            previous = OLD_CODE;
                            valid = 1'b1;
                            request(NEW_CODE);
                        end else begin
                            reset_pulse(NEW_CODE);
                            previous = RESET_CODE;
                            valid = 1'b0;
                        end

                        await_bit(index, 1'b0);
                        #(start_ns);
                        en = 1'b0;
                        #(width / 2.0);
                        check(code === previous && cal_done === valid,
                              $sformatf("previous code %b with cal_done %b not shown, %s", previous, valid, outputs()));
                        check(idle_controls(), $sformatf("search not cleared, %s", outputs()));
                        #(width / 2.0);
                        en = 1'b1;
                        mark = edges;
                        compares = 0;
                        finish(CAL_LIMIT);
                        check_result(NEW_CODE, CAL_EDGES);
                        check(compares == 5, $sformatf("%0d compares after en rose, expected 5", compares));
                    end
    endtask

    task automatic hold_stopped(input logic [4:0] expected_code, input logic expected_done, input logic expected_busy,
                                input string what);
        logic [10:0] frozen;
        bit moved;
        moved = 1'b0;
        #1;
        frozen = {code, cal_done, rep_en, sample, step, cmp_clk, low_gain};
        repeat (5) begin
            #97;
            if ({code, cal_done, rep_en, sample, step, cmp_clk, low_gain} !== frozen) moved = 1'b1;
        end
        check(!moved && known(), $sformatf("outputs moved with the clock stopped, %s, %s", what, outputs()));
        check(code === expected_code && cal_done === expected_done && rep_en === expected_busy,
              $sformatf("expected code %b cal_done %b rep_en %b with the clock stopped, %s, %s",
                        expected_code, expected_done, expected_busy, what, outputs()));
    endtask

    task automatic stop_clock(input bit high);
        if (high) @(posedge clk);
        else @(negedge clk);
        #5;
        clock_on = 1'b0;
        #(PERIOD_NS);
        check(clk === high, $sformatf("clock did not stop %s", high ? "high" : "low"));
    endtask

    task automatic restart_clock();
        #3;
        clock_on = 1'b1;
    endtask

    task automatic clock_absent();
        int starts;
        logic [4:0] trial;
        bit high;
        for (int level = 0; level < 2; level++) begin
            high = level == 1;

            // mid-search with en high: the search waits and goes on, and a cal_start pulse is not seen
            scene = $sformatf("clock stopped %s in bit 2, cal_start pulsed", high ? "high" : "low");
            power_on(5'd3);
            request(5'd28);
            await_bit(2, 1'b0);
            #20;
            stop_clock(high);
            trial = code;
            compares = 0;
            hold_stopped(trial, 1'b0, 1'b1, "search");
            cal_start = 1'b1;
            hold_stopped(trial, 1'b0, 1'b1, "cal_start high");
            cal_start = 1'b0;
            hold_stopped(trial, 1'b0, 1'b1, "cal_start low");
            restart_clock();
            finish(CAL_LIMIT);
            check_result(5'd28, START_EDGES);
            check(compares == 2, $sformatf("%0d compares after the clock returned, expected 2", compares));
            check_held(5'd28);

            // mid-search, en pulsed low: the previous code at once, and a search from the start on the clock's return
            scene = $sformatf("clock stopped %s in bit 3, en pulsed low", high ? "high" : "low");
            power_on(5'd12);
            request(5'd19);
            await_bit(3, 1'b0);
            #30;
            stop_clock(high);
            en = 1'b0;
            hold_stopped(5'd12, 1'b1, 1'b0, "en low");
            cal_start = 1'b1;
            hold_stopped(5'd12, 1'b1, 1'b0, "en low, cal_start high");
            cal_start = 1'b0;
            hold_stopped(5'd12, 1'b1, 1'b0, "en low, cal_start low");
            en = 1'b1;
            mark = edges;
            hold_stopped(5'd12, 1'b1, 1'b0, "en high");
            compares = 0;
            restart_clock();
            finish(CAL_LIMIT);
            check_result(5'd19, CAL_EDGES);
            check(compares == 5, $sformatf("%0d compares, expected 5", compares));

            // idle, rst_n pulsed: 10000 at once, and a calibration on the clock's return
            scene = $sformatf("clock stopped %s while idle, rst_n pulsed", high ? "high" : "low");
            power_on(5'd25);
            target = 6;
            stop_clock(high);
            hold_stopped(5'd25, 1'b1, 1'b0, "idle");
            rst_n = 1'b0;
            hold_stopped(RESET_CODE, 1'b0, 1'b0, "rst_n low");
            rst_n = 1'b1;
            mark = edges;
            hold_stopped(RESET_CODE, 1'b0, 1'b0, "rst_n high");
            restart_clock();
            finish(CAL_LIMIT);
            check_result(5'd6, CAL_EDGES);

            // idle, cal_start raised and held: one calibration on the clock's return
            scene = $sformatf("clock stopped %s while idle, cal_start raised", high ? "high" : "low");
            power_on(5'd17);
            target = 2;
            stop_clock(high);
            cal_start = 1'b1;
            mark = edges;
            hold_stopped(5'd17, 1'b1, 1'b0, "cal_start high");
            restart_clock();
            skip(4);
            cal_start = 1'b0;
            finish(CAL_LIMIT);
            check_result(5'd2, START_EDGES);
            check_held(5'd2);
        end
    endtask

    task automatic reset_while_busy();
        string where;
        bit recalibrate;
        for (int pass = 0; pass < 2; pass++)
            for (int index = 5; index >= -1; index--) begin
                recalibrate = pass == 1;
                if (index == 5) where = "settling";
                else if (index < 0) where = "final cycles";
                else where = $sformatf("bit %0d", index);
                scene = $sformatf("rst_n low in the %s of a %s", where,
                                  recalibrate ? "recalibration" : "search after reset");
                if (recalibrate) begin
                    power_on(5'd29);
                    request(5'd13);
                end else begin
                    reset_pulse(5'd13);
                end
                if (index == 5) skip(recalibrate ? 2 : 3);
                else if (index >= 0) await_bit(index, 1'b0);
                else await_bit(0, 1'b1);
                #20;
                rst_n = 1'b0;
                #1;
                check(code === RESET_CODE && cal_done === 1'b0,
                      $sformatf("reset did not give 10000 with cal_done low, %s", outputs()));
                check(idle_controls(), $sformatf("search not cleared by reset, %s", outputs()));
                skip(2);
                check(code === RESET_CODE && cal_done === 1'b0 && idle_controls(), $sformatf("reset not held, %s",
                                                                                             outputs()));
                target = 20;
                compares = 0;
                after_edge(10.0);
                rst_n = 1'b1;
                mark = edges;
                finish(CAL_LIMIT);
                check_result(5'd20, CAL_EDGES);
                check(compares == 5, $sformatf("%0d compares, expected 5", compares));
                check_held(5'd20);
            end

        // en low through reset: 10000 and no search until en rises
        for (int found = 7; found < 32; found += 8) begin
            scene = $sformatf("en low through reset, target %0d", found);
            after_edge(10.0);
            rst_n = 1'b0;
            en = 1'b0;
            skip(2);
            target = found;
            compares = 0;
            after_edge(10.0);
            rst_n = 1'b1;
            skip(HOLD_EDGES);
            check(code === RESET_CODE && cal_done === 1'b0 && idle_controls() && compares == 0,
                  $sformatf("search with en low after reset, %s", outputs()));
            after_edge(10.0);
            en = 1'b1;
            mark = edges;
            finish(CAL_LIMIT);
            check_result(5'(found), CAL_EDGES);
            check(compares == 5, $sformatf("%0d compares, expected 5", compares));
            check_held(5'(found));
        end
    endtask

    // Time of a gain_low change from the rising edge that starts a search: two in each cycle, from the one before
    // that edge to the one before the commit, then around the commit edge.
    function automatic real toggle_ns(input int point);
        if (point < 2 * (COMMIT_EDGES + 1))
            return real'(point / 2 - 1) * PERIOD_NS + (point % 2 != 0 ? 35.0 : 10.0);
        case (point - 2 * (COMMIT_EDGES + 1))
            0: return COMMIT_EDGES * PERIOD_NS - 3.0;
            1: return COMMIT_EDGES * PERIOD_NS - 1.0;
            2: return COMMIT_EDGES * PERIOD_NS;
            3: return COMMIT_EDGES * PERIOD_NS + 1.0;
            default: return COMMIT_EDGES * PERIOD_NS + 3.0;
        endcase
    endfunction

    function automatic string search_part(input real from_start_ns);
        int cycle;
        cycle = int'($floor(from_start_ns / PERIOD_NS));
        if (cycle < 0) return "request";
        if (cycle < 3) return "settling";
        if (cycle >= COMMIT_EDGES) return "commit edge";
        if (cycle >= 23) return "final cycles";
        case ((cycle - 3) % 4)
            0: return $sformatf("bit %0d set", 4 - (cycle - 3) / 4);
            1: return $sformatf("bit %0d track", 4 - (cycle - 3) / 4);
            2: return $sformatf("bit %0d step", 4 - (cycle - 3) / 4);
            default: return $sformatf("bit %0d compare", 4 - (cycle - 3) / 4);
        endcase
    endfunction

    // Steps edge by edge until low_gain takes the mode; returns the edges taken, or the limit.
    task automatic await_mode(input logic mode, input int limit, output int taken);
        taken = 0;
        while (taken < limit && low_gain !== mode) begin
            next_edge();
            taken++;
        end
    endtask

    // gain_low changes once in a search, after reset, in a recalibration from high gain and in one from low gain.
    // The targets are those the analog model's shift sends astray whichever bit the change comes before.
    task automatic gain_in_search();
        real from_start_ns;
        real start_ns;
        logic mode;
        logic [4:0] found;
        bit recalibrate;
        int moved;
        for (int pass = 0; pass < 3; pass++)
            for (int point = 0; point < GAIN_POINTS; point++) begin
                recalibrate = pass != 0;
                mode = pass != 2;
                found = mode ? NEW_CODE : OLD_CODE;
                from_start_ns = toggle_ns(point);
                scene = $sformatf("gain_low to %b %0.0f ns from the start of a %s, %s", mode, from_start_ns,
                                  recalibrate ? "recalibration" : "search after reset", search_part(from_start_ns));
                gain_low = 1'b0;
                if (recalibrate) begin
                    power_on(mode ? OLD_CODE : NEW_CODE);
                    gain_low = !mode;
                    skip(2);
                    check(low_gain === !mode, $sformatf("mode not taken before the request, %s", outputs()));
                    request(found);
                end else begin
                    reset_pulse(found);
                end

                // the search starts at the fourth edge after cal_start rises, or the second after reset
                start_ns = $realtime + (recalibrate ? PERIOD_NS - 1.0 : 2.0 * PERIOD_NS - 10.0);
                moved = gain_moved_samples;
                fork
                    begin
                        #(start_ns + from_start_ns - $realtime);
                        gain_low = mode;
                    end
                    finish(CAL_LIMIT);
                join
                check_result(found, recalibrate ? START_EDGES : CAL_EDGES);
                check(compares == 5 && search_ns == start_ns,
                      $sformatf("%0d compares, search started at %0.3f ns, expected %0.3f ns", compares, search_ns,
                                start_ns));
                check(gain_moved_samples == moved && low_gain === !mode,
                      $sformatf("mode moved before cal_done, %s", outputs()));
                next_edge();
                check(low_gain === mode && code === found && cal_done === 1'b1,
                      $sformatf("mode not taken at the edge after cal_done, %s", outputs()));
            end

        // The request is taken at the third edge after cal_start rises, and a change sampled on the falling edge
        // before it is applied there, a cycle before the search starts; one sampled later waits for cal_done.
        for (int late = 0; late < 2; late++) begin
            scene = $sformatf("gain_low to 1 %0d ns after cal_start rises", late != 0 ? 125 : 105);
            gain_low = 1'b0;
            power_on(OLD_CODE);
            fork
                request(NEW_CODE);
                begin
                    @(posedge cal_start);
                    #(late != 0 ? 125.0 : 105.0);
                    gain_low = 1'b1;
                end
            join
            check(low_gain === (late == 0), $sformatf("mode as the request is taken, %s", outputs()));
            finish(CAL_LIMIT);
            check_result(NEW_CODE, START_EDGES);
            check(low_gain === (late == 0), $sformatf("mode at cal_done, %s", outputs()));
            next_edge();
            check(low_gain === 1'b1, $sformatf("mode not taken at the edge after cal_done, %s", outputs()));
        end
        gain_low = 1'b0;
    endtask

    function automatic real idle_place_ns(input int index);
        case (index)
            0: return 5.0;
            1: return 20.0;
            2: return 30.0;
            default: return 45.0;
        endcase
    endfunction

    // gain_low changes while idle, before and after the falling edge that samples it
    task automatic gain_while_idle();
        int starts;
        int taken;
        real place_ns;
        logic mode;
        for (int level = 0; level < 2; level++)
            for (int place = 0; place < 4; place++) begin
                mode = level == 1;
                place_ns = idle_place_ns(place);
                scene = $sformatf("gain_low to %b while idle, %0.0f ns after an edge", mode, place_ns);
                gain_low = !mode;
                power_on(5'd14);
                skip(2);
                check(low_gain === !mode, $sformatf("mode before the change, %s", outputs()));
                after_edge(place_ns);
                gain_low = mode;
                await_mode(mode, 4, taken);
                check(taken == (place_ns < HALF_NS ? 1 : 2), $sformatf("mode taken after %0d edges", taken));
                check(code === 5'd14 && cal_done === 1'b1 && idle_controls(), $sformatf("result moved, %s", outputs()));
                watch(HOLD_EDGES, starts);
                check(starts == 0 && code === 5'd14 && cal_done === 1'b1 && low_gain === mode,
                      $sformatf("%0d calibrations followed, %s", starts, outputs()));
            end
        gain_low = 1'b0;
    endtask

    // gain_low changes with en low or the clock stopped: the mode holds until the clock runs again
    task automatic gain_in_sleep();
        int starts;
        int taken;
        logic mode;
        bit held;
        bit high;
        for (int level = 0; level < 2; level++)
            for (int pass = 0; pass < 2; pass++) begin
                mode = level == 1;
                held = pass == 1;
                scene = $sformatf("gain_low to %b with en low, %s", mode, held ? "held through the wake" :
                                                                                  "back before the wake");
                gain_low = !mode;
                power_on(5'd9);
                skip(2);
                after_edge(10.0);
                en = 1'b0;
                skip(2);
                gain_low = mode;
                skip(4);
                if (!held) gain_low = !mode;
                skip(4);
                check(low_gain === !mode && code === 5'd9 && cal_done === 1'b1 && idle_controls(),
                      $sformatf("asleep, %s", outputs()));
                after_edge(10.0);
                en = 1'b1;
                await_mode(mode, 6, taken);
                check(taken == (held ? 2 : 6), $sformatf("mode moved %0d edges after the wake", taken));
                watch(HOLD_EDGES, starts);
                check(starts == 0 && code === 5'd9 && cal_done === 1'b1 && low_gain === (held ? mode : !mode),
                      $sformatf("%0d calibrations after the wake, %s", starts, outputs()));
            end

        // the first edge after a stop high is the falling one, which samples the pin
        for (int level = 0; level < 2; level++) begin
            high = level == 1;
            scene = $sformatf("gain_low to 1 with the clock stopped %s", high ? "high" : "low");
            gain_low = 1'b0;
            power_on(5'd23);
            stop_clock(high);
            gain_low = 1'b1;
            hold_stopped(5'd23, 1'b1, 1'b0, "gain_low high");
            check(low_gain === 1'b0, $sformatf("mode moved with the clock stopped, %s", outputs()));
            restart_clock();
            await_mode(1'b1, 4, taken);
            check(taken == (high ? 1 : 2), $sformatf("mode taken %0d edges after the clock returned", taken));
        end

        scene = "gain_low to 1 in an en low pulse within a recalibration";
        gain_low = 1'b0;
        power_on(OLD_CODE);
        request(NEW_CODE);
        await_bit(2, 1'b0);
        #20;
        en = 1'b0;
        gain_low = 1'b1;
        skip(4);
        check(low_gain === 1'b0 && code === OLD_CODE && cal_done === 1'b1 && idle_controls(),
              $sformatf("asleep, %s", outputs()));
        after_edge(10.0);
        en = 1'b1;
        mark = edges;
        compares = 0;
        finish(CAL_LIMIT);
        check_result(NEW_CODE, CAL_EDGES);
        check(compares == 5 && low_gain === 1'b0, $sformatf("%0d compares, mode at cal_done, %s", compares,
                                                            outputs()));
        next_edge();
        check(low_gain === 1'b1, $sformatf("mode not taken at the edge after cal_done, %s", outputs()));
        gain_low = 1'b0;
    endtask

    // gain_low high through reset: the power-on calibration runs in high gain, and reset clears the mode at once
    task automatic gain_at_reset();
        logic [4:0] found;
        for (int index = 0; index < 2; index++) begin
            found = index == 0 ? NEW_CODE : 5'd6;
            scene = $sformatf("gain_low high at reset release, target %0d", found);
            reset_pulse(found, 1);
            finish(CAL_LIMIT);
            check_result(found, CAL_EDGES);
            check(compares == 5 && low_gain === 1'b0, $sformatf("%0d compares, mode at cal_done, %s", compares,
                                                                outputs()));
            next_edge();
            check(low_gain === 1'b1 && code === found && cal_done === 1'b1,
                  $sformatf("mode not taken at the edge after cal_done, %s", outputs()));
        end
        gain_low = 1'b0;
    endtask

    initial begin
        skip(2);
        every_target();
        start_while_busy();
        fall_at_commit();
        glitches();
        clock_absent();
        reset_while_busy();
        gain_in_search();
        gain_while_idle();
        gain_in_sleep();
        gain_at_reset();

        scene = "every edge";
        check(unknown_samples == 0, $sformatf("%0d samples with unknown outputs", unknown_samples));
        check(moved_samples == 0, $sformatf("%0d samples where the code moved under cal_done", moved_samples));
        check(gain_moved_samples == 0, $sformatf("%0d samples where the mode moved without cal_done",
                                                 gain_moved_samples));
        $display("logic bench: %0d checks, %0d failures, %0d clock edges", checks, failures, edges);
        $finish;
    end

endmodule
