// channel_ctrl with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module channel_ctrl_cosim (
    input  logic [17:0] pins_in,
    output logic [14:0] pins_out
);

    // pins_in:  qck rst_n load di[7:0] dco[5:0] decision
    // pins_out: hold sel_a sel_b cal_en strobe swap force_n force_p trim[4:0] half cal_done
    channel_ctrl ctrl (
        .qck      (pins_in[17]),
        .rst_n    (pins_in[16]),
        .load     (pins_in[15]),
        .di       (pins_in[14:7]),
        .dco      (pins_in[6:1]),
        .decision (pins_in[0]),
        .hold     (pins_out[14]),
        .sel_a    (pins_out[13]),
        .sel_b    (pins_out[12]),
        .cal_en   (pins_out[11]),
        .strobe   (pins_out[10]),
        .swap     (pins_out[9]),
        .force_n  (pins_out[8]),
        .force_p  (pins_out[7]),
        .trim     (pins_out[6:2]),
        .half     (pins_out[1]),
        .cal_done (pins_out[0])
    );

endmodule
