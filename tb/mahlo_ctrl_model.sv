// MAHLO trim decoder reference model

package mahlo_ctrl_model;

    // Step of each divider tap in 10 mV units at VOUT
    function automatic int tap_step(int tap);
        return (tap < 4) ? tap : tap - 8;
    endfunction

    // Step that the pins ask for
    // EN low asks for the untrimmed output.
    function automatic int wanted_step(logic enable, logic [2:0] trim);
        if (!enable)
            return 0;
        return $signed(trim);
    endfunction

    // Expected one-hot select
    function automatic logic [7:0] expected_select(logic enable, logic [2:0] trim);
        logic [7:0] select;
        select = '0;
        for (int tap = 0; tap < 8; tap++)
            select[tap] = (tap_step(tap) == wanted_step(enable, trim));
        return select;
    endfunction

endpackage
