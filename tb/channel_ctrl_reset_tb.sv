// channel_ctrl's outputs after reset, with its inputs driven and with its inputs unknown

`timescale 1ns / 1ps

module channel_ctrl_reset_tb;

    localparam real PERIOD_NS = 35.0;
    localparam int OUTPUT_BITS = 15;
    localparam int HOLD_BIT = 14;
    localparam int CAL_EN_BIT = 11;
    localparam int CAL_DONE_BIT = 0;
    localparam int MAX_CYCLES = 3000;

    logic qck = 1'b0;
    logic rst_n = 1'bx;
    logic load = 1'b0;
    logic [7:0] di = 8'h5a;
    logic [5:0] dco = 6'd0;
    logic decision = 1'b0;
    logic inputs_unknown = 1'b1;
    logic [OUTPUT_BITS-1:0] driven_outputs, blind_outputs;
    int unknown_outputs = 0;
    int checks = 0;
    int cycles = 0;

    // Both copies share rst_n. The blind copy sees every other input, qck too, as x while
    // inputs_unknown is high.
    wire       blind_qck = inputs_unknown ? 1'bx : qck;
    wire       blind_load = inputs_unknown ? 1'bx : load;
    wire [7:0] blind_di = inputs_unknown ? 8'bx : di;
    wire [5:0] blind_dco = inputs_unknown ? 6'bx : dco;
    wire       blind_decision = inputs_unknown ? 1'bx : decision;

    channel_ctrl driven (
        .qck(qck), .rst_n(rst_n), .load(load), .di(di), .dco(dco), .decision(decision),
        .hold(driven_outputs[14]), .sel_a(driven_outputs[13]), .sel_b(driven_outputs[12]),
        .cal_en(driven_outputs[11]), .strobe(driven_outputs[10]), .swap(driven_outputs[9]),
        .force_n(driven_outputs[8]), .force_p(driven_outputs[7]),
        .trim(driven_outputs[6:2]), .half(driven_outputs[1]), .cal_done(driven_outputs[0])
    );

    channel_ctrl blind (
        .qck(blind_qck), .rst_n(rst_n), .load(blind_load), .di(blind_di), .dco(blind_dco),
        .decision(blind_decision),
        .hold(blind_outputs[14]), .sel_a(blind_outputs[13]), .sel_b(blind_outputs[12]),
        .cal_en(blind_outputs[11]), .strobe(blind_outputs[10]), .swap(blind_outputs[9]),
        .force_n(blind_outputs[8]), .force_p(blind_outputs[7]),
        .trim(blind_outputs[6:2]), .half(blind_outputs[1]), .cal_done(blind_outputs[0])
    );

    always #(PERIOD_NS / 2) qck = ~qck;

    always @(posedge qck) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "channel_ctrl_reset_tb: ran past %0d cycles", MAX_CYCLES);
    end

    // a decision that changes from strobe to strobe
    always @(negedge qck)
        decision <= $urandom % 2;

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            count += $isunknown(outputs[bit_index]);
        return count;
    endfunction

    task automatic check(input string moment);
        int driven_unknown, blind_unknown;
        driven_unknown = unknown_bits(driven_outputs);
        blind_unknown = unknown_bits(blind_outputs);
        unknown_outputs += driven_unknown + blind_unknown;
        checks += 2;
        $display("reset: %s: inputs driven %b, inputs unknown %b", moment, driven_outputs, blind_outputs);
    endtask

    task automatic reset_now(input string moment);
        inputs_unknown = 1'b1;
        rst_n = 1'b0;
        #1;
        check({moment, ", 1 ns after rst_n fell"});
        repeat (4) @(posedge qck);
        #1;
        check({moment, ", four edges later"});
    endtask

    task automatic release_reset;
        @(negedge qck);
        inputs_unknown = 1'b0;
        rst_n = 1'b1;
    endtask

    initial begin
        // power-up: rst_n goes from x to low before the first qck edge
        #3;
        reset_now("power-up");

        // second reset in the search
        release_reset();
        repeat (250) @(posedge qck);
        #7;
        if (driven_outputs[CAL_EN_BIT] !== 1'b1)
            $fatal(1, "channel_ctrl_reset_tb: cal_en is not high 250 edges into the search");
        reset_now("second reset in the search");

        // third reset in a line, with hold high
        release_reset();
        while (driven_outputs[CAL_DONE_BIT] !== 1'b1 || blind_outputs[CAL_DONE_BIT] !== 1'b1)
            @(posedge qck);
        @(negedge qck);
        load = 1'b1;
        di = 8'h0b;
        @(negedge qck);
        load = 1'b0;
        for (int e = 1; e <= 12; e++) begin
            if (e > 7)
                dco = e - 7;
            @(negedge qck);
        end
        #7;
        if (driven_outputs[HOLD_BIT] !== 1'b1 || blind_outputs[HOLD_BIT] !== 1'b1)
            $fatal(1, "channel_ctrl_reset_tb: hold is not high in the line");
        reset_now("third reset in a line");

        $display("reset: %0d checks of %0d output bits", checks, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
