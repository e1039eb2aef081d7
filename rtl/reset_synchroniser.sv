`timescale 1ps/1ps

module reset_synchroniser (
    input  logic clock,
    input  logic reset_in_n,
    output logic reset_n
);

    logic [1:0] stages;

    // asserted at once, released on the second edge
    always_ff @(posedge clock or negedge reset_in_n)
        if (!reset_in_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};

    assign reset_n = stages[1];

endmodule
