// MAHLO trim search register testbench

`timescale 1ns / 1ps

module mahlo_ctrl_tb;

    import mahlo_ctrl_model::*;

    // Clock at 1 MHz, the product's highest rate
    localparam time HIGH = 500;

    // Change asynchronous inputs 200 ns after the rising edge and check outputs 200 ns later
    localparam time INPUTS = 200;
    localparam time CHECK = 400;

    // Settle the comparator's output 150 ns after the falling edge, as the flow's constraints assume
    localparam time DECIDE = 150;

    // Run every sequence of the fifteen counted comparisons
    localparam int PATTERNS = 1 << (VOTES * BITS);

    logic enable;
    logic [2:0] trim;
    logic cal;
    logic clock;
    logic ready;
    logic comparator;
    logic enable_bar;
    logic done;
    logic comparator_on;
    logic [7:0] fine_bar;
    logic [3:0] coarse_bar;

    logic enable_next;
    logic [2:0] trim_next;
    logic cal_next;
    logic ready_next;

    int failures;
    int mismatches;
    int seed;
    logic [4:0] found;

    mahlo_ctrl dut (
        .EN(enable), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .CAL(cal), .CLK(clock),
        .RDY(ready), .CMP(comparator), .ENB(enable_bar), .DONE(done), .CMPON(comparator_on),
        .FSB0(fine_bar[0]), .FSB1(fine_bar[1]), .FSB2(fine_bar[2]), .FSB3(fine_bar[3]),
        .FSB4(fine_bar[4]), .FSB5(fine_bar[5]), .FSB6(fine_bar[6]), .FSB7(fine_bar[7]),
        .CSB0(coarse_bar[0]), .CSB1(coarse_bar[1]), .CSB2(coarse_bar[2]), .CSB3(coarse_bar[3])
    );

    // Compare every output with the expected state
    // Only the first mismatch of a case is printed.
    task automatic check(logic [4:0] code, logic expected_done, logic expected_on);
        logic ok;
        ok = selects(fine_bar, coarse_bar, code) && (done === expected_done) && (comparator_on === expected_on)
             && (enable_bar === ~enable);
        if (!ok && mismatches == 0)
            $display("mismatch at %0t ns: FSB=%b CSB=%b DONE=%b CMPON=%b ENB=%b, expected code %0d DONE=%b CMPON=%b",
                     $time, fine_bar, coarse_bar, done, comparator_on, enable_bar, code, expected_done, expected_on);
        if (!ok)
            mismatches++;
    endtask

    // Run one clock and check the outputs in its high phase
    // The asynchronous inputs take their next values after the rising edge, so the check sees their
    // asynchronous effects at once, and the comparator's output is unknown until it has decided.
    task automatic step(logic [4:0] code, logic expected_done, logic expected_on, logic next_decision);
        clock = 1'b1;
        #INPUTS;
        enable = enable_next;
        trim = trim_next;
        cal = cal_next;
        ready = ready_next;
        #(CHECK - INPUTS);
        check(code, expected_done, expected_on);
        #(HIGH - CHECK);
        clock = 1'b0;
        comparator = 1'bx;
        #DECIDE;
        comparator = next_decision;
        #(HIGH - DECIDE);
    endtask

    // Run idle clocks with random comparator decisions
    task automatic idle(int clocks, logic [4:0] code, logic expected_done);
        for (int clock_index = 0; clock_index < clocks; clock_index++)
            step(code, expected_done, 1'b0, $random(seed));
    endtask

    // Raise CAL and run the clocks before the search's first
    // The last expected state holds until the edge detector has seen the synchronised rise.
    task automatic raise_cal(logic [4:0] code, logic expected_done, logic expected_on);
        cal_next = 1'b1;
        for (int edge_index = 0; edge_index < START_EDGES; edge_index++)
            step(code, expected_done, expected_on, $random(seed));
    endtask

    // Run the wait for the bias, with the early decisions reading low unless told
    task automatic settle(int clocks, logic level = 1'b0);
        for (int clock_index = 0; clock_index < clocks; clock_index++)
            step(5'(MIDDLE), 1'b0, 1'b1, level);
    endtask

    // Raise RDY with CAL high and run the wait for the bias
    // The CAL stages leave reset with RDY, so the search starts three clocks after the rise, at the
    // fourth of the 34 clocks before the first decision.
    task automatic ready_with_cal(logic [2:0] code, logic level = 1'b0);
        ready_next = 1'b1;
        idle(START_EDGES, trim_code(1'b1, code), 1'b0);
        settle(READY_EDGES + SETTLE_CLOCKS - START_EDGES, level);
    endtask

    // Run the decision clocks of one search
    // Unless CAL is held, it falls, rises and falls again during the search, and that rise must be ignored.
    task automatic decide(logic [14:0] pattern, logic hold_cal = 1'b0);
        for (int clock_index = 0; clock_index < SEARCH_CLOCKS; clock_index++) begin
            if (!hold_cal && (clock_index == 4 || clock_index == 14))
                cal_next = 1'b0;
            if (!hold_cal && clock_index == 9)
                cal_next = 1'b1;
            step(search_code(pattern, clock_index), 1'b0, 1'b1, decision(pattern, clock_index));
        end
    endtask

    // Run the decision clocks of one search with the comparator stuck at one level
    // Every comparison, the discarded ones included, reads that level.
    task automatic decide_stuck(logic level);
        for (int clock_index = 0; clock_index < SEARCH_CLOCKS; clock_index++)
            step(search_code({15{level}}, clock_index), 1'b0, 1'b1, level);
    endtask

    // Power down with CAL low and the bias off
    task automatic power_down(int clocks);
        enable_next = 1'b0;
        ready_next = 1'b0;
        cal_next = 1'b0;
        idle(clocks, 5'(MIDDLE), 1'b0);
    endtask

    // Close one case and report it
    task automatic close_case(string name);
        if (mismatches != 0)
            failures++;
        $display("case %s: %0d mismatches, %0s", name, mismatches, mismatches == 0 ? "ok" : "failed");
        mismatches = 0;
    endtask

    // Reset with EN and RDY low, then raise EN and, three clocks later, RDY
    task automatic power_up(logic [2:0] code);
        enable_next = 1'b0;
        ready_next = 1'b0;
        trim_next = code;
        idle(2, 5'(MIDDLE), 1'b0);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, code), 1'b0);
        ready_next = 1'b1;
    endtask

    initial begin
        failures = 0;
        mismatches = 0;
        seed = 20;
        clock = 1'b0;
        comparator = 1'b0;
        {enable, ready, cal, trim} = '0;
        {enable_next, ready_next, cal_next, trim_next} = '0;
        #HIGH;

        // Decode every static trim with CAL never raised
        // The first code also runs through the bias wait, which must start no search.
        power_up(3'd0);
        for (int code = 0; code < 8; code++) begin
            trim_next = 3'(code);
            idle(READY_EDGES + SETTLE_CLOCKS + 4, trim_code(1'b1, 3'(code)), 1'b0);
            close_case($sformatf("static TRIM=%03b: code %0d", 3'(code), trim_code(1'b1, 3'(code))));
        end

        // Start one search from a CAL raised while EN is low and held high
        // EN rises three clocks after CAL and RDY three clocks after EN. CAL stays high through the
        // search and long after DONE, which must start no second search.
        trim_next = 3'b101;
        power_down(1);
        cal_next = 1'b1;
        idle(3, 5'(MIDDLE), 1'b0);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        ready_with_cal(3'b101);
        decide(15'h6b1d, 1'b1);
        found = search_code(15'h6b1d, SEARCH_CLOCKS);
        idle(2 * (READY_EDGES + SETTLE_CLOCKS + SEARCH_CLOCKS), found, 1'b1);
        close_case($sformatf("CAL raised with EN low and held high: found code %0d", found));

        // Start one search from CAL raised together with EN, RDY three clocks later
        power_down(2);
        enable_next = 1'b1;
        cal_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        ready_with_cal(3'b101);
        decide(15'h1c63);
        found = search_code(15'h1c63, SEARCH_CLOCKS);
        idle(4, found, 1'b1);
        close_case($sformatf("CAL raised with EN: found code %0d", found));

        // Start one search from CAL raised together with EN and RDY
        // The search starts three clocks after the rise, at the fourth of the 34 clocks before the
        // first decision.
        power_down(2);
        enable_next = 1'b1;
        ready_next = 1'b1;
        cal_next = 1'b1;
        idle(START_EDGES, trim_code(1'b1, 3'b101), 1'b0);
        settle(READY_EDGES + SETTLE_CLOCKS - START_EDGES);
        decide(15'h3e94);
        found = search_code(15'h3e94, SEARCH_CLOCKS);
        idle(4, found, 1'b1);
        close_case($sformatf("CAL raised with EN and RDY: found code %0d", found));

        // Ignore a CAL pulse while EN is low
        power_down(2);
        cal_next = 1'b1;
        idle(2, 5'(MIDDLE), 1'b0);
        cal_next = 1'b0;
        idle(2, 5'(MIDDLE), 1'b0);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        ready_next = 1'b1;
        idle(READY_EDGES + SETTLE_CLOCKS + 8, trim_code(1'b1, 3'b101), 1'b0);
        close_case("CAL pulse with EN low");

        // Lose a CAL pulse that ends before RDY
        power_down(2);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        cal_next = 1'b1;
        idle(4, trim_code(1'b1, 3'b101), 1'b0);
        cal_next = 1'b0;
        idle(4, trim_code(1'b1, 3'b101), 1'b0);
        ready_next = 1'b1;
        idle(READY_EDGES + SETTLE_CLOCKS + 8, trim_code(1'b1, 3'b101), 1'b0);
        close_case("CAL pulse with EN high that ends before RDY");

        // Start a search from a CAL raised before RDY and held high
        // The counted comparisons all read high, so a search that decides early reads the low
        // decisions of the wait and finds another code.
        power_down(2);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        raise_cal(trim_code(1'b1, 3'b101), 1'b0, 1'b0);
        idle(10, trim_code(1'b1, 3'b101), 1'b0);
        ready_with_cal(3'b101);
        decide('1);
        found = search_code('1, SEARCH_CLOCKS);
        idle(4, found, 1'b1);
        close_case($sformatf("CAL raised before RDY and held high: found code %0d", found));

        // Start a search during the bias wait
        // EN and RDY rise together, CAL rises seven clocks later, and the search starts three
        // clocks after that, at the tenth of the 34 clocks before the first decision.
        power_down(2);
        enable_next = 1'b1;
        ready_next = 1'b1;
        idle(7, trim_code(1'b1, 3'b101), 1'b0);
        raise_cal(trim_code(1'b1, 3'b101), 1'b0, 1'b0);
        settle(READY_EDGES + SETTLE_CLOCKS - 7 - START_EDGES);
        decide(15'h5a5a);
        found = search_code(15'h5a5a, SEARCH_CLOCKS);
        idle(4, found, 1'b1);
        close_case($sformatf("CAL during the bias wait: found code %0d", found));

        // Find code 0 and code 31 with the comparator stuck high and stuck low
        // The comparator reads the stuck level through the whole bias wait as well.
        for (int level = 1; level >= 0; level--) begin
            power_down(2);
            enable_next = 1'b1;
            cal_next = 1'b1;
            idle(3, trim_code(1'b1, 3'b101), 1'b0);
            ready_with_cal(3'b101, 1'(level));
            decide_stuck(1'(level));
            cal_next = 1'b0;
            found = search_code({15{1'(level)}}, SEARCH_CLOCKS);
            idle(4, found, 1'b1);
            close_case($sformatf("comparator stuck %0s: found code %0d", level ? "high" : "low", found));
        end

        // Start a search from a CAL pulse of one clock
        cal_next = 1'b1;
        step(found, 1'b1, 1'b0, $random(seed));
        cal_next = 1'b0;
        for (int edge_index = 1; edge_index < START_EDGES; edge_index++)
            step(found, 1'b1, 1'b0, $random(seed));
        decide(15'h0d2b, 1'b1);
        found = search_code(15'h0d2b, SEARCH_CLOCKS);
        idle(8, found, 1'b1);
        close_case($sformatf("CAL pulse of one clock: found code %0d", found));

        // Run every pattern of the fifteen counted comparisons
        // Each search starts from a new CAL rise after the last one's DONE.
        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            raise_cal(found, 1'b1, 1'b0);
            decide(15'(pattern));
            found = search_code(15'(pattern), SEARCH_CLOCKS);
            idle(1, found, 1'b1);
            close_case($sformatf("pattern %04h: found code %0d", 15'(pattern), found));
        end

        // Drop a search that RDY interrupts
        // CAL falls with RDY, so no search starts when RDY is back.
        raise_cal(found, 1'b1, 1'b0);
        for (int clock_index = 0; clock_index < 8; clock_index++)
            step(search_code(15'h1234, clock_index), 1'b0, 1'b1, decision(15'h1234, clock_index));
        cal_next = 1'b0;
        ready_next = 1'b0;
        idle(7, trim_code(1'b1, 3'b101), 1'b0);
        ready_next = 1'b1;
        idle(READY_EDGES + SETTLE_CLOCKS + 8, trim_code(1'b1, 3'b101), 1'b0);
        close_case("RDY low during a search");

        // Drop a search that EN interrupts
        raise_cal(trim_code(1'b1, 3'b101), 1'b0, 1'b0);
        for (int clock_index = 0; clock_index < 8; clock_index++)
            step(search_code(15'h0f0f, clock_index), 1'b0, 1'b1, decision(15'h0f0f, clock_index));
        cal_next = 1'b0;
        enable_next = 1'b0;
        ready_next = 1'b0;
        idle(7, 5'(MIDDLE), 1'b0);
        enable_next = 1'b1;
        idle(3, trim_code(1'b1, 3'b101), 1'b0);
        ready_next = 1'b1;
        idle(READY_EDGES + SETTLE_CLOCKS + 8, trim_code(1'b1, 3'b101), 1'b0);
        close_case("EN low during a search");

        // Select the middle code with EN low for every trim
        // A search first leaves a found code that EN low must clear.
        raise_cal(trim_code(1'b1, 3'b101), 1'b0, 1'b0);
        decide(15'h2aaa);
        found = search_code(15'h2aaa, SEARCH_CLOCKS);
        idle(1, found, 1'b1);
        enable_next = 1'b0;
        ready_next = 1'b0;
        for (int code = 0; code < 8; code++) begin
            trim_next = 3'(code);
            idle(3, 5'(MIDDLE), 1'b0);
            close_case($sformatf("EN low with TRIM=%03b", 3'(code)));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
