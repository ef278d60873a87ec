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

    // Reference switch gates
    // Both rails of a comparator are tested, so a comparator that is still
    // undecided (or reset) closes neither reference switch of its half.
    assign sel1  = ph2 & q1  & ~qb1;
    assign selb1 = ph2 & qb1 & ~q1;
    assign sel0  = ph2 & q0  & ~qb0;
    assign selb0 = ph2 & qb0 & ~q0;

    // Stage code, q1 + q0
    always_ff @(negedge ph2 or negedge rst_n) begin
        if (!rst_n)
            code <= 2'b00;
        else
            code <= {q1 & q0, q1 ^ q0};
    end

endmodule
