// =============================================================================
// stage_logic.sv   Reference switch gates and registered stage code
// =============================================================================

module stage_logic (
    input  logic       ph2,
    input  logic       rst_n,
    input  logic       q1,
    input  logic       q0,
    input  logic       qb1,
    input  logic       qb0,
    output logic       sel1,
    output logic       sel0,
    output logic       selb1,
    output logic       selb0,
    output logic [1:0] code
);

    // Held decisions
    // A comparator counts as high only while its rails read q = 1, qb = 0.
    // Every other state, an undecided one included, is taken as low by the
    // DAC and by the code alike, so the residue and the code always agree.
    logic high1, high0;

    assign high1 = q1 & ~qb1;
    assign high0 = q0 & ~qb0;

    // Reference switch gates, one of each pair closed in ph2
    assign sel1  = ph2 & high1;
    assign selb1 = ph2 & ~high1;
    assign sel0  = ph2 & high0;
    assign selb0 = ph2 & ~high0;

    // Stage code, comparators decided high
    always_ff @(negedge ph2 or negedge rst_n) begin
        if (!rst_n)
            code <= 2'b00;
        else
            code <= {high1 & high0, high1 ^ high0};
    end

endmodule
