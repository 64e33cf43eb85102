// Whole lines on the channel model under channel_ctrl, after its power-up search, printing the
// output 1 us after the last possible hold of each line.

`timescale 1ns / 1ps

module lines_tb;

    localparam real PERIOD_NS = 35.0;
    localparam real RAMP_DELAY_NS = 8.0;
    localparam real JUDGE_AFTER_NS = 1000.0;
    localparam int ARM_EDGES = 6;
    localparam int LINE_CYCLES = 100;
    localparam int CAL_INDEX = 32;
    localparam int MAX_CAL_CYCLES = 2000;
    localparam int MAX_LINES = 1024;

    logic qck = 1'b0;
    logic rst_n = 1'b0;
    logic load = 1'b0;
    logic [7:0] di = '0;
    logic [5:0] dco = '0;
    logic decision;
    logic hold, sel_a, sel_b, cal_en, strobe, swap, force_n, force_p, half, cal_done;
    logic [4:0] trim;
    logic [4:0] model_trim;
    logic model_half;
    int index = CAL_INDEX;
    int fixed_state = -1;
    real vrn, vrp, out;
    int codes [0:MAX_LINES-1];
    int lines = 0;

    channel_ctrl dut (
        .qck(qck), .rst_n(rst_n), .load(load), .di(di), .dco(dco), .decision(decision),
        .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .cal_en(cal_en), .strobe(strobe), .swap(swap),
        .force_n(force_n), .force_p(force_p), .trim(trim), .half(half), .cal_done(cal_done)
    );

    channel_model model (
        .vrn(vrn), .vrp(vrp), .hold(hold), .sel_a(sel_a), .sel_b(sel_b), .trim(model_trim),
        .half(model_half), .cal_en(cal_en), .swap(swap), .strobe(strobe), .force_n(force_n),
        .force_p(force_p), .out(out), .decision(decision)
    );

    // ramp buses
    always @(index) begin
        vrn = 0.4 + 0.0375 * index;
        vrp = vrn + 0.0375;
    end

    // +trim_state fixes the model's trim, as the analog-core benches do
    assign model_trim = fixed_state < 0 ? trim : fixed_state[5:1];
    assign model_half = fixed_state < 0 ? half : fixed_state[0];

    always #(PERIOD_NS / 2) qck = ~qck;

    task automatic read_codes(input string path);
        int fd, code;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "lines_tb: cannot open %s", path);
        while ($fscanf(fd, "%d\n", code) == 1) begin
            if (code < 0 || code > 255 || lines == MAX_LINES)
                $fatal(1, "lines_tb: code %0d out of range, or more than %0d lines", code, MAX_LINES);
            codes[lines] = code;
            lines++;
        end
        if (!$feof(fd))
            $fatal(1, "lines_tb: %s holds a line that is not a code", path);
        $fclose(fd);
        if (lines == 0)
            $fatal(1, "lines_tb: no codes in %s", path);
    endtask

    // One line from the rising edge at which load is seen: the ramp resets in T1, climbs a
    // step after each edge, and the count moves on the falling edges.
    task automatic run_line(input int code);
        real start;
        @(negedge qck);
        di = code[7:0];
        load = 1'b1;
        @(posedge qck);
        start = $realtime;
        fork
            begin
                #(PERIOD_NS / 2);
                load = 1'b0;
            end
            begin
                #(RAMP_DELAY_NS);
                index = 0;
                #((ARM_EDGES + 1) * PERIOD_NS - RAMP_DELAY_NS);
                for (int step = 1; step < 64; step++) begin
                    #(RAMP_DELAY_NS);
                    index = step;
                    #(PERIOD_NS - RAMP_DELAY_NS);
                end
            end
            begin
                #(ARM_EDGES * PERIOD_NS + PERIOD_NS / 2);
                for (int step = 1; step <= 64; step++) begin
                    #(PERIOD_NS);
                    dco = step % 64;
                end
            end
        join
        #(start + (ARM_EDGES + 64) * PERIOD_NS + JUDGE_AFTER_NS - $realtime);
        $display("tb: out_%0d_uv = %.6f", code, 1e6 * out);
        #(start + LINE_CYCLES * PERIOD_NS - $realtime - PERIOD_NS);
    endtask

    initial begin
        string path;
        int cycles;

        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "lines_tb: no +codes=PATH");
        read_codes(path);
        if ($value$plusargs("trim_state=%d", fixed_state) && (fixed_state < 0 || fixed_state > 63))
            $fatal(1, "lines_tb: trim state %0d out of range", fixed_state);

        // power-up search at the code-128 level
        #(2 * PERIOD_NS);
        @(negedge qck) rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles < MAX_CAL_CYCLES) begin
            @(posedge qck);
            cycles++;
        end
        if (!cal_done)
            $fatal(1, "lines_tb: cal_done still low after %0d cycles", MAX_CAL_CYCLES);
        $display("tb: held_state = %0d", 2 * trim + half);
        $display("tb: model_state = %0d", 2 * model_trim + model_half);

        for (int line = 0; line < lines; line++)
            run_line(codes[line]);
        $finish;
    end

endmodule
