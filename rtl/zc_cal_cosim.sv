// zc_cal with its ports packed into one input and one output vector for d_cosim

module zc_cal_cosim (
    input  logic [2:0] pins_in,
    output logic [8:0] pins_out
);

    zc_cal core (
        .clk       (pins_in[0]),
        .rst_n     (pins_in[1]),
        .zout      (pins_in[2]),
        .cal_fault (pins_out[8]),
        .done      (pins_out[7]),
        .run       (pins_out[6]),
        .sel       (pins_out[5]),
        .trim      (pins_out[4:0])
    );

endmodule
