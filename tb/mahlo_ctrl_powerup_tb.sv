// MAHLO trim search register power-up test

`timescale 1ns / 1ps

module mahlo_ctrl_powerup_tb;

    import mahlo_ctrl_model::*;

    // Clock at 1 MHz, the product's highest rate, first rising edge at 500 ns
    localparam time HIGH = 500;

    // Raise RDY 3 us after power-up, between two rising edges
    localparam time READY_AT = 3200;

    // Check every output 400 ns after each rising edge from the one that synchronises RDY
    localparam time CHECK = 400;
    localparam int FIRST_CHECKED_EDGE = 5;
    localparam int CLOCKS = 120;

    // Ask for trim 011, code 28, with the comparator reading VOUT high
    localparam logic [2:0] TRIM = 3'b011;

    // Power up each register from a forced state of its four CAL and search flip-flops, and once
    // unforced, with CAL low and with CAL held high
    // The netlist's flip-flops have no names to force, so there each register powers up unforced,
    // with every flip-flop unknown.
`ifdef FUNCTIONAL
    localparam int STATES = 1;
`else
    localparam int STATES = 17;
`endif
    localparam int CASES = 2 * STATES;

    logic enable;
    logic [2:0] trim;
    logic clock;
    logic ready;
    logic comparator;
    logic [CASES-1:0] cal;
    logic [CASES-1:0] enable_bar;
    logic [CASES-1:0] done;
    logic [CASES-1:0] comparator_on;
    logic [CASES-1:0][7:0] fine_bar;
    logic [CASES-1:0][3:0] coarse_bar;

    int failures;
    int unknown_outputs [CASES];
    int wrong_codes [CASES];
    int searches [CASES];
    logic last_on [CASES];

    // Start every register from power-up at once, one instance a case
    for (genvar index = 0; index < CASES; index++) begin : run
        mahlo_ctrl dut (
            .EN(enable), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .CAL(cal[index]),
            .CLK(clock), .RDY(ready), .CMP(comparator), .ENB(enable_bar[index]), .DONE(done[index]),
            .CMPON(comparator_on[index]), .FSB0(fine_bar[index][0]), .FSB1(fine_bar[index][1]),
            .FSB2(fine_bar[index][2]), .FSB3(fine_bar[index][3]), .FSB4(fine_bar[index][4]),
            .FSB5(fine_bar[index][5]), .FSB6(fine_bar[index][6]), .FSB7(fine_bar[index][7]),
            .CSB0(coarse_bar[index][0]), .CSB1(coarse_bar[index][1]), .CSB2(coarse_bar[index][2]),
            .CSB3(coarse_bar[index][3])
        );

`ifndef FUNCTIONAL
        // Force the power-up state for 1 ns, after which it holds until a flip-flop takes a new value
        // State 16 leaves every flip-flop unknown.
        if (index % STATES < 16) begin : forced
            localparam logic [3:0] STATE = 4'(index % STATES);

            initial begin
                force dut.cal_stage = STATE[0];
                force dut.cal_synced = STATE[1];
                force dut.cal_previous = STATE[2];
                force dut.searching = STATE[3];
                #1;
                release dut.cal_stage;
                release dut.cal_synced;
                release dut.cal_previous;
                release dut.searching;
            end
        end
`endif
    end

    // Count unknown outputs of one register
    function automatic int unknown(int index);
        unknown = 0;
        if ($isunknown(enable_bar[index]))
            unknown++;
        if ($isunknown(done[index]))
            unknown++;
        if ($isunknown(comparator_on[index]))
            unknown++;
        unknown += $countbits(fine_bar[index], 'x, 'z);
        unknown += $countbits(coarse_bar[index], 'x, 'z);
    endfunction

    // Name a case
    function automatic string name(int index);
        string state;
        state = "unforced";
        if (STATES > 1 && index % STATES < 16)
            state = $sformatf("searching=%0d cal_previous=%0d cal_synced=%0d cal_stage=%0d", (index % STATES) / 8,
                              ((index % STATES) / 4) % 2, ((index % STATES) / 2) % 2, (index % STATES) % 2);
        return $sformatf("EN high from power-up, CAL %0s, %0s", index < STATES ? "low" : "held high", state);
    endfunction

    initial begin
        failures = 0;
        enable = 1'b1;
        trim = TRIM;
        clock = 1'b0;
        ready = 1'b0;
        comparator = 1'b1;
        for (int index = 0; index < CASES; index++) begin
            cal[index] = index >= STATES;
            unknown_outputs[index] = 0;
            wrong_codes[index] = 0;
            searches[index] = 0;
            last_on[index] = 1'b0;
        end

        // Run the clock and raise RDY between two rising edges
        fork
            #READY_AT ready = 1'b1;
        join_none
        for (int edge_index = 1; edge_index <= CLOCKS; edge_index++) begin
            #HIGH;
            clock = 1'b1;
            #CHECK;

            // Check each register once RDY is synchronised
            // With CAL low the trim code must hold and no search start. With CAL held high the
            // comparator must come on once, and the code may leave the trim's only in that search.
            if (edge_index >= FIRST_CHECKED_EDGE)
                for (int index = 0; index < CASES; index++) begin
                    logic trimmed;
                    trimmed = selects(fine_bar[index], coarse_bar[index], trim_code(1'b1, TRIM));
                    unknown_outputs[index] += unknown(index);
                    if (comparator_on[index] === 1'b1 && last_on[index] !== 1'b1)
                        searches[index]++;
                    last_on[index] = comparator_on[index];
                    if (index < STATES && (!trimmed || done[index] !== 1'b0 || comparator_on[index] !== 1'b0))
                        wrong_codes[index]++;
                    if (index >= STATES && searches[index] == 0 && !trimmed)
                        wrong_codes[index]++;
                end
            #(HIGH - CHECK);
            clock = 1'b0;
        end

        // Require one finished search with CAL held high, and its code with CMP reading high
        for (int index = 0; index < CASES; index++) begin
            logic ok;
            if (index < STATES)
                ok = unknown_outputs[index] == 0 && wrong_codes[index] == 0 && searches[index] == 0;
            else
                ok = unknown_outputs[index] == 0 && wrong_codes[index] == 0 && searches[index] == 1
                     && done[index] === 1'b1
                     && selects(fine_bar[index], coarse_bar[index], search_code('1, SEARCH_CLOCKS));
            if (!ok)
                failures++;
            $display("case %0s: %0d unknown, %0d wrong codes, %0d searches, DONE=%b FSB=%b CSB=%b, %0s", name(index),
                     unknown_outputs[index], wrong_codes[index], searches[index], done[index], fine_bar[index],
                     coarse_bar[index], ok ? "ok" : "failed");
        end

        $display("powerup_failures = %0d", failures);
        $finish;
    end

endmodule
