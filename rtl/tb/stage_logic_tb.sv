// =============================================================================
// stage_logic_tb.sv   Self-checking testbench and reset test of stage_logic
// =============================================================================

`timescale 1ns / 1ps

module stage_logic_tb;

    // -------------------------------------------------------------------------
    // Stimulus, outputs and device
    // -------------------------------------------------------------------------

    localparam int PERIOD_NS   = 50;
    localparam int PH2_RISE_NS = 25;
    localparam int PH2_FALL_NS = 48;
    localparam int SETTLE_NS   = 1;
    localparam int REPORT_MAX  = 20;

    logic       ph2, rst_n;
    logic       q1, qb1, q0, qb0;
    logic       sel1, sel0, selb1, selb0;
    logic [1:0] code;

    stage_logic dut (
        .ph2   (ph2),
        .rst_n (rst_n),
        .q1    (q1),
        .q0    (q0),
        .qb1   (qb1),
        .qb0   (qb0),
        .sel1  (sel1),
        .sel0  (sel0),
        .selb1 (selb1),
        .selb0 (selb0),
        .code  (code)
    );

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    // A comparator is high only while q = 1 and qb = 0, and any other state
    // counts as low. In ph2 each half closes its vrefp switch for a high
    // comparator and its vrefn switch otherwise. The code register holds the
    // number of high comparators at the last falling edge of ph2, and reset
    // clears it at once.

    int expected_code;
    int checks, mismatches;
    int reset_checks, unknown_outputs;
    int gaps;

    function automatic bit decided_high(logic q, logic qb);
        return q === 1'b1 && qb === 1'b0;
    endfunction

    function automatic int high_count();
        int count = 0;
        if (decided_high(q1, qb1)) count++;
        if (decided_high(q0, qb0)) count++;
        return count;
    endfunction

    function automatic logic expected_switch(bit decided);
        if (ph2 === 1'b1 && decided) return 1'b1;
        return 1'b0;
    endfunction

    function automatic string state();
        return $sformatf("ph2=%b rst_n=%b q1=%b qb1=%b q0=%b qb0=%b", ph2, rst_n, q1, qb1, q0, qb0);
    endfunction

    task automatic compare_one(string name, logic [1:0] actual, logic [1:0] expected);
        checks++;
        if (actual !== expected) begin
            mismatches++;
            if (mismatches <= REPORT_MAX)
                $display("MISMATCH t=%0t %s: %s is %b, expected %b", $time, state(), name, actual, expected);
        end
    endtask

    task automatic compare();
        compare_one("sel1",  {1'b0, sel1},  {1'b0, expected_switch(decided_high(q1, qb1))});
        compare_one("selb1", {1'b0, selb1}, {1'b0, expected_switch(!decided_high(q1, qb1))});
        compare_one("sel0",  {1'b0, sel0},  {1'b0, expected_switch(decided_high(q0, qb0))});
        compare_one("selb0", {1'b0, selb0}, {1'b0, expected_switch(!decided_high(q0, qb0))});
        compare_one("code",  code,          expected_code[1:0]);
    endtask

    // -------------------------------------------------------------------------
    // Stimulus steps
    // -------------------------------------------------------------------------
    // Each step changes one input group, checks the outputs once they have
    // settled, and checks them again just before the next step. A step lasts
    // at least 2 ns.

    task automatic hold(int ns);
        #(SETTLE_NS);
        compare();
        #(ns - SETTLE_NS - 1);
        compare();
        #1;
    endtask

    task automatic set_comparators(bit [3:0] rails, int ns);
        {q1, qb1, q0, qb0} = rails;
        hold(ns);
    endtask

    task automatic set_ph2(logic level, int ns);
        if (ph2 === 1'b1 && level === 1'b0 && rst_n === 1'b1)
            expected_code = high_count();
        ph2 = level;
        hold(ns);
    endtask

    task automatic set_reset(logic level, int ns);
        if (level === 1'b0)
            expected_code = 0;
        rst_n = level;
        hold(ns);
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    // The comparator rails and ph2 start unknown, as at power-up. From the
    // assertion of reset the code must be known whatever ph2 and the rails
    // do, and every switch must be known (open) while ph2 is low.

    bit code_known;

    // Icarus 13 can return a stale $isunknown result inside an automatic
    // task, so unknown bits are found by reduction instead.
    function automatic bit unknown(logic [1:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic count_unknown(string name, logic value);
        reset_checks++;
        if (unknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_MAX)
                $display("UNKNOWN t=%0t %s: %s is %b", $time, state(), name, value);
        end
    endtask

    task automatic probe();
        #(SETTLE_NS);
        if (code_known) begin
            count_unknown("code[1]", code[1]);
            count_unknown("code[0]", code[0]);
        end
        if (ph2 === 1'b0 || (ph2 === 1'b1 && !unknown({q1, qb1}))) begin
            count_unknown("sel1",  sel1);
            count_unknown("selb1", selb1);
        end
        if (ph2 === 1'b0 || (ph2 === 1'b1 && !unknown({q0, qb0}))) begin
            count_unknown("sel0",  sel0);
            count_unknown("selb0", selb0);
        end
        #(SETTLE_NS);
    endtask

    task automatic reset_test();
        {ph2, rst_n, q1, qb1, q0, qb0} = 'x;
        code_known = 0;
        #10;

        // Reset asserted with everything else unknown
        rst_n = 1'b0;
        code_known = 1;
        probe();
        ph2 = 1'b1;                  probe();
        ph2 = 1'bx;                  probe();
        ph2 = 1'b0;                  probe();
        ph2 = 1'bx;                  probe();
        ph2 = 1'b0;                  probe();
        ph2 = 1'b1;                  probe();
        {q1, qb1, q0, qb0} = 4'b1001; probe();
        ph2 = 1'b0;                  probe();
        {q1, qb1, q0, qb0} = 4'bx1x0; probe();
        ph2 = 1'bx;                  probe();
        {q1, qb1, q0, qb0} = 4'b0110; probe();
        ph2 = 1'b0;                  probe();
        {q1, qb1, q0, qb0} = 'x;     probe();

        // Released at ph2 low, rails still unknown until the next decision
        rst_n = 1'b1;                probe();
        ph2 = 1'b1;                  probe();
        {q1, qb1, q0, qb0} = 4'b1010; probe();
        ph2 = 1'b0;                  probe();

        // Reset again from a nonzero code, ph2 unknown
        ph2 = 1'bx;                  probe();
        rst_n = 1'b0;                probe();
        {q1, qb1, q0, qb0} = 'x;     probe();
        ph2 = 1'b0;                  probe();
    endtask

    // -------------------------------------------------------------------------
    // Main sequence
    // -------------------------------------------------------------------------
    // Every ordered pair of rail states (a, b): a is applied with ph2 low, ph2
    // rises, b replaces a with ph2 high, and ph2 falls. Reset is asserted in
    // four patterns spread over the pairs: a pulse within ph2 low, one within
    // ph2 high, one held across the falling edge and released in the next ph2
    // low, and one released in ph2 high.

    int resets_from_nonzero;

    task automatic pair_period(bit [3:0] a, bit [3:0] b, int pattern);
        int start_code = expected_code;

        case (pattern)
            1: begin
                set_comparators(a, 10);
                set_reset(1'b0, 8);
                set_reset(1'b1, PH2_RISE_NS - 18);
                set_ph2(1'b1, 11);
                set_comparators(b, PH2_FALL_NS - 36);
                set_ph2(1'b0, PERIOD_NS - PH2_FALL_NS);
            end
            2: begin
                set_comparators(a, PH2_RISE_NS);
                set_ph2(1'b1, 5);
                set_reset(1'b0, 6);
                set_comparators(b, 6);
                set_reset(1'b1, PH2_FALL_NS - 42);
                set_ph2(1'b0, PERIOD_NS - PH2_FALL_NS);
            end
            3: begin
                set_comparators(a, PH2_RISE_NS);
                set_ph2(1'b1, 11);
                set_comparators(b, 4);
                set_reset(1'b0, PH2_FALL_NS - 40);
                set_ph2(1'b0, PERIOD_NS - PH2_FALL_NS);
            end
            4: begin
                set_comparators(a, 12);
                set_reset(1'b0, PH2_RISE_NS - 12);
                set_ph2(1'b1, 6);
                set_reset(1'b1, 5);
                set_comparators(b, PH2_FALL_NS - 36);
                set_ph2(1'b0, PERIOD_NS - PH2_FALL_NS);
            end
            default: begin
                if (rst_n !== 1'b1) begin
                    set_comparators(a, 5);
                    set_reset(1'b1, PH2_RISE_NS - 5);
                end else begin
                    set_comparators(a, PH2_RISE_NS);
                end
                set_ph2(1'b1, 11);
                set_comparators(b, PH2_FALL_NS - 36);
                set_ph2(1'b0, PERIOD_NS - PH2_FALL_NS);
            end
        endcase

        if (pattern != 0 && start_code != 0)
            resets_from_nonzero++;
    endtask

    // -------------------------------------------------------------------------
    // Run and report
    // -------------------------------------------------------------------------

    int       period_index;
    int       pattern;
    bit [3:0] patterns_seen;

    initial begin
        reset_test();

        ph2 = 1'b0;
        {q1, qb1, q0, qb0} = 4'b0000;
        set_reset(1'b0, 10);
        set_reset(1'b1, 10);

        period_index = 0;
        for (int a = 0; a < 16; a++) begin
            for (int b = 0; b < 16; b++) begin
                pattern = 0;
                if (period_index % 13 == 3)  pattern = 1;
                if (period_index % 13 == 6)  pattern = 2;
                if (period_index % 13 == 9)  pattern = 3;
                if (period_index % 13 == 12) pattern = 4;
                if (pattern != 0)
                    patterns_seen[pattern - 1] = 1'b1;
                pair_period(a[3:0], b[3:0], pattern);
                period_index++;
            end
        end

        // Stimulus coverage
        gaps = 0;
        if (patterns_seen != 4'b1111)  gaps++;
        if (resets_from_nonzero == 0)  gaps++;
        if (period_index != 256)       gaps++;

        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $display("gaps = %0d", gaps);
        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of stage_logic_tb");
        $finish(0);
    end

endmodule
