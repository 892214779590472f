// fracn wrapper for ngspice d_cosim

`timescale 1ps / 1ps

module fracn_loop #(
    parameter int N = 10,
    parameter int F = 0,
    parameter int GAIN = 0
) (
    input  logic [2:0] pins,
    output logic [9:0] word
);

    // d_cosim maps the first node of each vector onto the most significant bit
    fracn core (
        .fb        (pins[2]),
        .rst_n     (pins[1]),
        .sign      (pins[0]),
        .n         (4'(N)),
        .f         (16'(F)),
        .gain      (17'(GAIN)),
        .p         (word[9:7]),
        .code      (word[6:0]),
        .sign_q    (),
        .residue_q (),
        .valid     ()
    );

endmodule
