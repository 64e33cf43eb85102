// channel_ctrl's power-up search on the channel model, printing the pass codes and the held trim.

`timescale 1ns / 1ps

module trim_search_tb;

    localparam real PERIOD_NS = 35.0;
    localparam int MAX_CYCLES = 2000;
    localparam real BUS_V = 1.6;

    logic qck = 1'b0;
    logic rst_n = 1'b0;
    logic decision;
    logic hold, sel_a, sel_b, cal_en, strobe, swap, force_n, force_p, half, cal_done;
    logic [4:0] trim;
    real vrn = BUS_V;
    real vrp;
    real out;
    int first_code = -1;
    int second_code = -1;
    int cycles;

    channel_ctrl dut (
        .qck(qck), .rst_n(rst_n), .load(1'b0), .di(8'd0), .dco(6'd0), .decision(decision),
        .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .cal_en(cal_en), .strobe(strobe), .swap(swap),
        .force_n(force_n), .force_p(force_p), .trim(trim), .half(half), .cal_done(cal_done)
    );

    assign vrp = vrn + 0.0375;

    channel_model model (
        .vrn(vrn), .vrp(vrp), .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .trim(trim), .half(half), .cal_en(cal_en), .swap(swap), .strobe(strobe),
        .force_n(force_n), .force_p(force_p), .out(out), .decision(decision)
    );

    always #(PERIOD_NS / 2) qck = ~qck;

    // pass codes, taken on the edge that leaves FINISH
    always @(posedge qck)
        if (dut.state == dut.FINISH) begin
            first_code = dut.first_code;
            second_code = dut.kept;
        end

    initial begin
        // reset state, trim at code 16, steering free
        #(2 * PERIOD_NS);
        if (force_n !== 1'b0 || force_p !== 1'b0)
            $fatal(1, "trim_search_tb: an input path is forced in reset");
        $display("tb: reset_state = %0d", 2 * trim + half);

        // search
        @(negedge qck) rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < MAX_CYCLES) begin
            @(posedge qck);
            cycles++;
        end
        if (!cal_done)
            $fatal(1, "trim_search_tb: cal_done still low after %0d cycles", MAX_CYCLES);
        $display("tb: cycles = %0d", cycles);
        $display("tb: held_trim = %0d", trim);
        $display("tb: held_half = %0d", half);
        $display("tb: first_code = %0d", first_code);
        $display("tb: second_code = %0d", second_code);
        if (force_n !== 1'b0 || force_p !== 1'b0)
            $fatal(1, "trim_search_tb: an input path is still forced after cal_done");
        $finish;
    end

endmodule
