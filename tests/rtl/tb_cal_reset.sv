// Reset test of cal_fsm: every output known during and after reset

`timescale 1ns / 1ps

module tb_cal_reset;

    localparam real HALF_PERIOD = 12.5;
    localparam int  TIMEOUT     = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       wake;
    logic       cmp_out;
    logic       mode_lo;
    logic [4:0] code;
    logic       det_en, det_null, det_set, smp1, smp2, swap, cmp_en, lo_n, done;

    cal_fsm dut (
        .clk(clk), .rst_n(rst_n), .wake(wake), .cmp_out(cmp_out), .mode_lo(mode_lo),
        .code(code), .det_en(det_en), .det_null(det_null), .det_set(det_set), .smp1(smp1), .smp2(smp2), .swap(swap),
        .cmp_en(cmp_en), .lo_n(lo_n), .done(done)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // Icarus gets $isunknown of a concatenation wrong, so reduce the outputs instead.
    function automatic bit outputs_unknown();
        return (^{code, det_en, det_null, det_set, smp1, smp2, swap, cmp_en, lo_n, done}) === 1'bx;
    endfunction

    function automatic bit at_reset_values();
        return code === 5'd16 && det_en === 1'b0 && det_null === 1'b0 && det_set === 1'b0 && smp1 === 1'b0 &&
               smp2 === 1'b0 && swap === 1'b0 && cmp_en === 1'b0 && lo_n === 1'b1 && done === 1'b0;
    endfunction

    // unknown outputs, sampled every nanosecond from the first reset on
    bit checking = 1'b0;
    int unknown = 0;
    int case_unknown = 0;

    always #1 begin
        if (checking && outputs_unknown()) begin
            unknown++;
            case_unknown++;
        end
    end

    // Comparator: the code nearer best_code is the larger level. Its output
    // stays unknown until the first evaluation, as a latch does at power-up.
    int         best_code = 13;
    logic [4:0] held_low, held_high;
    bit         driven = 1'b0;

    function automatic int distance(input logic [4:0] at_code);
        return (int'(at_code) > best_code) ? int'(at_code) - best_code : best_code - int'(at_code);
    endfunction

    always @(posedge clk) begin
        if (smp1 === 1'b1) held_low <= code;
        if (smp2 === 1'b1) held_high <= code;
    end

    always @(negedge clk) begin
        if (driven && cmp_en === 1'b1) begin
            if (swap) cmp_out <= distance(held_low) < distance(held_high);
            else      cmp_out <= distance(held_high) < distance(held_low);
        end
    end

    // results
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input string why);
        if (why == "" && case_unknown != 0)
            why = $sformatf("%0d samples with an unknown output", case_unknown);
        if (why == "") begin
            $display("PASS %s", name);
            passed++;
        end else begin
            $display("FAIL %s: %s", name, why);
            failed++;
        end
        case_unknown = 0;
    endtask

    // Rising edges until done rises, zero when it never does.
    task automatic wait_done(output int clocks);
        clocks = 0;
        for (int edge_count = 1; edge_count <= TIMEOUT; edge_count++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                clocks = edge_count;
                return;
            end
        end
    endtask

    task automatic release_reset();
        @(negedge clk);
        #3 rst_n = 1'b1;
    endtask

    int    clocks;
    int    rises;
    string why;
    string result;

    always @(posedge done) rises++;

    // Release rst_n and wait for done and some clocks more. Exactly one
    // search of at most 42 clocks must have run.
    task automatic single_search(input int after, output string outcome);
        rises = 0;
        release_reset();
        wait_done(clocks);
        repeat (after) @(posedge clk);
        if (clocks == 0 || clocks > 42) outcome = $sformatf("%0d clocks to done", clocks);
        else if (rises != 1) outcome = $sformatf("done rose %0d times", rises);
        else outcome = "";
    endtask

    initial begin
        // power-up: rst_n low at time 0, the other inputs unknown
        rst_n = 1'b0;
        checking = 1'b1;
        repeat (4) @(posedge clk);
        #2;
        why = at_reset_values() ? "" : "outputs not at their reset values with unknown inputs";
        wake = 1'b0;
        mode_lo = 1'b0;
        release_reset();
        driven = 1'b1;
        wait_done(clocks);
        if (why == "" && clocks == 0) why = "done never rose after power-up";
        report("power_up_unknown_inputs", why);

        // inputs toggling at random times while rst_n is low
        rst_n = 1'b0;
        #1;
        why = at_reset_values() ? "" : "outputs not reset at once";
        for (int count = 0; count < 200; count++) begin
            #($urandom_range(500, 3000) / 1000.0);
            case ($urandom_range(0, 2))
                0: wake = ~wake;
                1: cmp_out = ~cmp_out;
                default: mode_lo = ~mode_lo;
            endcase
            if (why == "" && !at_reset_values())
                why = $sformatf("outputs left their reset values at %0t ps", $time);
        end
        wake = 1'b0;
        mode_lo = 1'b0;
        single_search(8, result);
        if (why == "") why = result;
        report("toggling_inputs", why);

        // reset asserted between edges at every clock of a search
        why = "";
        for (int at = 1; at <= 43; at++) begin
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            release_reset();
            repeat (at) @(posedge clk);
            #6 rst_n = 1'b0;
            #1;
            if (why == "" && !at_reset_values())
                why = $sformatf("outputs not at their reset values %0d clocks into a search", at);
            release_reset();
            wait_done(clocks);
            if (why == "" && clocks == 0)
                why = $sformatf("no search after a reset %0d clocks in", at);
        end
        report("every_clock_of_a_search", why);

        // a reset pulse of 2 ns in the middle of a search
        release_reset();
        repeat (10) @(posedge clk);
        #5 rst_n = 1'b0;
        #1;
        why = at_reset_values() ? "" : "outputs not reset by a short pulse";
        #1 rst_n = 1'b1;
        wait_done(clocks);
        if (why == "" && clocks == 0) why = "no search after a short reset pulse";
        report("short_pulse", why);

        // wake high through reset and after its release: one search only
        wake = 1'b1;
        #7 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        single_search(20, why);
        wake = 1'b0;
        report("wake_high_throughout", why);

        // wake rising during reset: the search of the release serves it
        rst_n = 1'b0;
        @(posedge clk);
        #4 wake = 1'b1;
        #3 wake = 1'b0;
        repeat (2) @(posedge clk);
        single_search(20, why);
        report("wake_edge_during_reset", why);

        // reset while a captured wake edge is in the synchronizer
        @(negedge clk);
        #2 wake = 1'b1;
        #2 wake = 1'b0;
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        why = at_reset_values() ? "" : "outputs not reset with a wake edge pending";
        repeat (2) @(posedge clk);
        single_search(50, result);
        if (why == "") why = result;
        report("wake_edge_pending", why);

        checking = 1'b0;
        #1;
        $display("unknown outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
