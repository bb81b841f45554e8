// MAHLO trim decoder

module mahlo_ctrl (
    input  logic EN,
    input  logic TRIM0,
    input  logic TRIM1,
    input  logic TRIM2,
    output logic ENB,
    output logic SEL0,
    output logic SEL1,
    output logic SEL2,
    output logic SEL3,
    output logic SEL4,
    output logic SEL5,
    output logic SEL6,
    output logic SEL7,
    output logic SELB0,
    output logic SELB1,
    output logic SELB2,
    output logic SELB3,
    output logic SELB4,
    output logic SELB5,
    output logic SELB6,
    output logic SELB7
);

    logic [2:0] code;
    logic [7:0] select;

    // Invert enable
    assign ENB = ~EN;

    // Gate trim code with enable
    // EN low clears the code whatever TRIM holds, X and Z included, so tap 0 is selected.
    assign code = {TRIM2, TRIM1, TRIM0} & {3{EN}};

    // Decode one-hot tap select
    // Tap k of the divider is the two's complement step k, so the code indexes it directly.
    assign select = 8'b1 << code;

    // Drive select and its complement
    assign {SEL7, SEL6, SEL5, SEL4, SEL3, SEL2, SEL1, SEL0} = select;
    assign {SELB7, SELB6, SELB5, SELB4, SELB3, SELB2, SELB1, SELB0} = ~select;

endmodule
