// MAHLO trim search reference model

package mahlo_ctrl_model;

    // Code of the untrimmed output, divider tap 000
    localparam int MIDDLE = 16;

    // CLK rising edges from a CAL rise to the search's first clock
    // Two synchroniser stages and one edge detector.
    localparam int START_EDGES = 3;

    // CLK rising edges from an RDY rise to the synchronised RDY
    localparam int READY_EDGES = 2;

    // Clocks of synchronised RDY before the first decision
    localparam int SETTLE_CLOCKS = 32;

    // Clocks of each bit and of the whole search
    localparam int BIT_CLOCKS = 4;
    localparam int BITS = 5;
    localparam int SEARCH_CLOCKS = BIT_CLOCKS * BITS;

    // Comparisons that count for each bit
    localparam int VOTES = 3;

    // Code that the static pins ask for
    // Each trim step is 10 mV at VOUT, four code steps of 2.5 mV. EN low asks for the untrimmed output.
    function automatic logic [4:0] trim_code(logic enable, logic [2:0] trim);
        if (enable !== 1'b1)
            return MIDDLE;
        return 5'(MIDDLE + 4 * $signed(trim));
    endfunction

    // Tell whether the active-low selects pick exactly one code
    function automatic logic selects(logic [7:0] fine_bar, logic [3:0] coarse_bar, logic [4:0] code);
        return fine_bar === ~(8'b1 << code[2:0]) && coarse_bar === ~(4'b1 << code[4:3]);
    endfunction

    // Majority of three comparisons
    function automatic logic majority(logic [2:0] votes);
        return (int'(votes[0]) + int'(votes[1]) + int'(votes[2])) >= 2;
    endfunction

    // Counted comparisons of one bit from a pattern
    // The pattern holds the fifteen counted comparisons in time order from bit 0 of the pattern up,
    // three for bit 4 first.
    function automatic logic [2:0] bit_votes(logic [14:0] pattern, int bit_index);
        return pattern[VOTES * (BITS - 1 - bit_index) +: VOTES];
    endfunction

    // Code in a clock of the search, counted from its first decision clock
    // Clocks 0 to 19 hold the trial codes and clock 20 on the found code.
    function automatic logic [4:0] search_code(logic [14:0] pattern, int clock);
        int result;
        result = 0;
        for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
            if (clock < BIT_CLOCKS * (BITS - bit_index))
                return 5'(result + (1 << bit_index));
            if (!majority(bit_votes(pattern, bit_index)))
                result += 1 << bit_index;
        end
        return 5'(result);
    endfunction

    // Comparator decision at the falling edge of a search clock
    // The first comparison of each bit is discarded, so it gets the opposite of that bit's majority,
    // which turns the result of a register that counts it.
    function automatic logic decision(logic [14:0] pattern, int clock);
        logic [2:0] votes;
        int place;
        votes = bit_votes(pattern, BITS - 1 - clock / BIT_CLOCKS);
        place = clock % BIT_CLOCKS;
        if (place == 0)
            return !majority(votes);
        return votes[place - 1];
    endfunction

endpackage
