// Self-checking bench of cal_fsm around a behavioural tank, hold and comparator

`timescale 1ns / 1ps

module tb_cal_fsm;

    localparam real HALF_PERIOD = 12.5;
    localparam int  MAX_CLOCKS  = 48;
    localparam int  TIMEOUT     = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake = 1'b0;
    logic       cmp_out = 1'b0;
    logic       mode_lo = 1'b0;
    logic [4:0] code;
    logic       det_en, det_null, smp1, smp2, swap, cmp_en, lo_n, done;

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .wake(wake), .cmp_out(cmp_out), .mode_lo(mode_lo),
        .code(code), .det_en(det_en), .det_null(det_null), .smp1(smp1), .smp2(smp2), .swap(swap),
        .cmp_en(cmp_en), .lo_n(lo_n), .done(done)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Icarus gets $isunknown of a concatenation wrong, so reduce the outputs instead.
    function automatic bit outputs_unknown();
        return (^{code, det_en, det_null, smp1, smp2, swap, cmp_en, lo_n, done}) === 1'bx;
    endfunction

    // plant: detector level against code
    real best_code = 16.0;
    real peak_mv = 300.0;
    real width_codes = 6.0;
    real offset_mv = 0.0;
    bit  parabola = 1'b0;

    function automatic real level_mv(input logic [4:0] at_code);
        real distance;
        distance = (real'(at_code) - best_code) / width_codes;
        if (parabola)
            return peak_mv * (1.0 - 0.25 * distance * distance);
        return peak_mv / (1.0 + distance * distance);
    endfunction

    // dual hold, tracking while its sample line is high
    real held_low_mv = 0.0;
    real held_high_mv = 0.0;

    always @(posedge clk) begin
        if (smp1) held_low_mv <= level_mv(code);
        if (smp2) held_high_mv <= level_mv(code);
    end

    // comparator evaluates while clk is low and cmp_en is high, then latches
    always @(negedge clk) begin
        if (cmp_en) begin
            if (swap) cmp_out <= (held_low_mv + offset_mv > held_high_mv);
            else      cmp_out <= (held_high_mv + offset_mv > held_low_mv);
        end
    end

    // protocol monitor
    int    violations = 0;
    string first_violation = "";

    task automatic violation(input string what);
        if (violations == 0) first_violation = $sformatf("%s at %0t ps", what, $time);
        violations++;
    endtask

    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            if (outputs_unknown())
                violation("unknown output");
            if (smp1 && smp2)
                violation("smp1 and smp2 both high");
            if (cmp_en && (smp1 || smp2))
                violation("cmp_en high while sampling");
            if (done && (det_en || cmp_en || smp1 || smp2 || swap))
                violation("search outputs active after done");
            if (!done && !lo_n)
                violation("low mode during a search");
            if (det_null && !det_en)
                violation("det_null high with the detector off");
            if (det_null && (smp1 || smp2 || cmp_en || done))
                violation("det_null high while sampling, comparing or done");
        end
    end

    // searches counted by the rise of done
    int done_rises = 0;

    always @(posedge done) done_rises++;

    // results
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input string why);
        if (why == "") begin
            $display("PASS %s", name);
            passed++;
        end else begin
            $display("FAIL %s: %s", name, why);
            failed++;
        end
    endtask

    // Rising edges after a start until done is seen again, zero when it never comes.
    task automatic wait_search(output int clocks);
        bit cleared;
        cleared = !done;
        clocks = 0;
        for (int edge_count = 1; edge_count <= TIMEOUT; edge_count++) begin
            @(posedge clk);
            #1;
            if (!done) cleared = 1'b1;
            if (cleared && done) begin
                clocks = edge_count;
                return;
            end
        end
    endtask

    // Release rst_n away from a rising edge and time the search.
    task automatic search_from_reset(output int clocks);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        wait_search(clocks);
    endtask

    function automatic string judge(input int clocks, input int tolerance);
        int error;
        if (clocks == 0)
            return $sformatf("done never rose within %0d clocks", TIMEOUT);
        if (clocks > MAX_CLOCKS)
            return $sformatf("%0d clocks to done", clocks);
        error = int'(code) - int'($rtoi(best_code));
        if (error > tolerance || error < -tolerance)
            return $sformatf("landed at %0d, best %0d", code, $rtoi(best_code));
        return "";
    endfunction

    // A start centre that the comparator never leaves, within the clock limit.
    function automatic string dead_band(input int clocks);
        if (clocks == 0 || clocks > MAX_CLOCKS)
            return judge(clocks, 31);
        if (code != 5'd16)
            return $sformatf("left the dead band for code %0d", code);
        return "";
    endfunction

    task automatic reset_case(input string name, input real best, input int tolerance);
        int clocks;
        best_code = best;
        search_from_reset(clocks);
        report(name, judge(clocks, tolerance));
    endtask

    // Edges after a start, sampled 1 ns after each rising edge: the first
    // with det_en high, the first and last with det_null high, the number
    // with det_null high and the first with smp1 high. Zero means never.
    int en_edge, null_first, null_last, null_clocks, smp1_edge;

    task automatic null_window(input int edges);
        en_edge = 0;
        null_first = 0;
        null_last = 0;
        null_clocks = 0;
        smp1_edge = 0;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge clk);
            #1;
            if (det_en && en_edge == 0) en_edge = edge_count;
            if (det_null) begin
                if (null_first == 0) null_first = edge_count;
                null_last = edge_count;
                null_clocks++;
            end
            if (smp1 && smp1_edge == 0) smp1_edge = edge_count;
        end
    endtask

    // det_null rises with det_en, stays three clocks and falls a clock before smp1
    function automatic string null_judge();
        if (null_clocks != 3)
            return $sformatf("det_null high for %0d clocks, 3 expected", null_clocks);
        if (null_first != en_edge)
            return $sformatf("det_null rose at edge %0d, det_en at %0d", null_first, en_edge);
        if (null_last - null_first != 2)
            return $sformatf("det_null not high on consecutive edges %0d to %0d", null_first, null_last);
        if (smp1_edge != null_last + 2)
            return $sformatf("smp1 rose at edge %0d, det_null last high at %0d", smp1_edge, null_last);
        return "";
    endfunction

    // code, det_en, det_null, smp1, smp2, swap, cmp_en, done after each edge
    logic [11:0] schedule [1:13];

    initial begin
        schedule[1]  = {5'd16, 7'b1100000};
        schedule[2]  = {5'd16, 7'b1100000};
        schedule[3]  = {5'd16, 7'b1100000};
        schedule[4]  = {5'd16, 7'b1000000};
        schedule[5]  = {5'd14, 7'b1010000};
        schedule[6]  = {5'd18, 7'b1001000};
        schedule[7]  = {5'd18, 7'b1000010};
        schedule[8]  = {5'd18, 7'b1000110};
        schedule[9]  = {5'd16, 7'b1010000};
        schedule[10] = {5'd20, 7'b1001000};
        schedule[11] = {5'd20, 7'b1000010};
        schedule[12] = {5'd20, 7'b1000110};
        schedule[13] = {5'd17, 7'b0000001};
    end

    int    clocks;
    int    rises_before;
    string why;

    initial begin
        // defined outputs in reset
        #1 rst_n = 1'b0;
        #30;
        why = "";
        if (outputs_unknown())
            why = "unknown output in reset";
        else if (code != 5'd16 || det_en || det_null || smp1 || smp2 || swap || cmp_en || !lo_n || done)
            why = $sformatf("code %0d det_en %b det_null %b smp %b%b swap %b cmp_en %b lo_n %b done %b",
                            code, det_en, det_null, smp1, smp2, swap, cmp_en, lo_n, done);
        report("reset_state", why);

        // zero offset, Lorentzian peak
        reset_case("best_odd_17", 17.0, 0);
        reset_case("best_even_16", 16.0, 0);
        reset_case("best_near_low_clamp_3", 3.0, 1);
        reset_case("best_near_high_clamp_28", 28.0, 1);
        reset_case("best_10_from_far", 10.0, 1);

        // edge by edge from release, best code 17: wait, step at 16, step at 18, reversal
        best_code = 17.0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        why = "";
        for (int edge_count = 1; edge_count <= 13; edge_count++) begin
            @(posedge clk);
            #1;
            if (why == "" && {code, det_en, det_null, smp1, smp2, swap, cmp_en, done} !== schedule[edge_count])
                why = $sformatf("edge %0d: code %0d det_en %b det_null %b smp %b%b swap %b cmp_en %b done %b",
                                edge_count, code, det_en, det_null, smp1, smp2, swap, cmp_en, done);
        end
        report("step_schedule", why);

        // null window from rst_n release
        best_code = 17.0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        null_window(8);
        report("null_from_reset", null_judge());
        wait_search(clocks);

        // null window from a wake edge; the first synchronizer flop samples
        // wake during the pulse, so the start is the second edge after it
        @(negedge clk);
        #4 wake = 1'b1;
        #25 wake = 1'b0;
        null_window(12);
        why = null_judge();
        if (why == "" && en_edge != 2)
            why = $sformatf("det_en rose at edge %0d after the wake pulse, 2 expected", en_edge);
        report("null_after_wake", why);
        wait_search(clocks);

        // reset during the null clears det_null at once
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #6 rst_n = 1'b0;
        #1;
        why = "";
        if (det_null !== 1'b0 || det_en !== 1'b0)
            why = "det_null or det_en still high in reset";
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        null_window(8);
        if (why == "") why = null_judge();
        report("null_reset_mid_window", why);
        wait_search(clocks);

        // eight steps down to the low clamp take the longest
        best_code = 3.0;
        search_from_reset(clocks);
        why = judge(clocks, 0);
        if (why == "" && clocks != 37) why = $sformatf("%0d clocks, 37 expected", clocks);
        report("longest_search", why);

        parabola = 1'b1;
        reset_case("parabola_best_21", 21.0, 1);
        parabola = 1'b0;

        // every best code inside the clamp
        why = "";
        for (int best = 2; best <= 29; best++) begin
            best_code = real'(best);
            search_from_reset(clocks);
            if (why == "" && judge(clocks, 1) != "")
                why = $sformatf("best %0d: %s", best, judge(clocks, 1));
        end
        report("every_best_code", why);

        // offset above every held difference only widens the dead band
        offset_mv = 250.0;
        reset_case("offset_large_positive", 16.0, 0);
        best_code = 24.0;
        search_from_reset(clocks);
        why = dead_band(clocks);
        report("offset_large_far_best", why);
        offset_mv = -250.0;
        best_code = 6.0;
        search_from_reset(clocks);
        why = dead_band(clocks);
        report("offset_large_negative", why);

        // moderate offset still lands near the best
        offset_mv = 20.0;
        reset_case("offset_moderate", 22.0, 2);
        offset_mv = 0.0;

        // wake held high past done: one search, done rises once
        best_code = 17.0;
        search_from_reset(clocks);
        best_code = 12.0;
        @(negedge clk);
        #4 wake = 1'b1;
        rises_before = done_rises;
        wait_search(clocks);
        why = judge(clocks, 1);
        // three steps at 16, 14 and 12 after two synchronizer clocks and the start clock
        if (why == "" && clocks != 19) why = $sformatf("%0d clocks, 19 expected", clocks);
        repeat (60) @(posedge clk);
        #1;
        if (why == "" && done_rises != rises_before + 1)
            why = $sformatf("done rose %0d times", done_rises - rises_before);
        if (why == "" && (!done || det_en || code != 5'd12))
            why = "a second search started while wake stayed high";
        wake = 1'b0;
        repeat (8) @(posedge clk);
        #1;
        if (why == "" && (!done || done_rises != rises_before + 1))
            why = "wake falling started a search";
        report("wake_held_past_done", why);

        // one-clock wake pulse
        best_code = 22.0;
        @(negedge clk);
        #7 wake = 1'b1;
        #25 wake = 1'b0;
        wait_search(clocks);
        report("wake_one_clock_pulse", judge(clocks, 1));

        // wake held high until done
        best_code = 9.0;
        @(negedge clk);
        #2 wake = 1'b1;
        wait_search(clocks);
        why = judge(clocks, 1);
        wake = 1'b0;
        report("wake_high_then_low", why);

        // reset in the middle of a search
        best_code = 5.0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (15) @(posedge clk);
        #6 rst_n = 1'b0;
        #1;
        why = "";
        if (outputs_unknown() ||
            code != 5'd16 || det_en || smp1 || smp2 || swap || cmp_en || done)
            why = "outputs not at reset values during reset";
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        wait_search(clocks);
        if (why == "") why = judge(clocks, 1);
        report("reset_mid_search", why);

        // low mode follows mode_lo only after done
        mode_lo = 1'b1;
        #1;
        why = "";
        if (lo_n) why = "lo_n stayed high after done";
        best_code = 20.0;
        @(negedge clk);
        #5 wake = 1'b1;
        #30 wake = 1'b0;
        repeat (6) @(posedge clk);
        #1;
        if (why == "" && (!lo_n || done)) why = "low mode kept during a wake search";
        wait_search(clocks);
        #1;
        if (why == "" && lo_n) why = "lo_n did not follow mode_lo after the search";
        mode_lo = 1'b0;
        #1;
        if (why == "" && !lo_n) why = "lo_n did not return high";
        report("low_mode_after_done", why);

        why = "";
        if (violations != 0)
            why = $sformatf("%0d violations, first %s", violations, first_violation);
        report("protocol", why);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
