// Real-number model of one camstair channel. It holds so far the amplifier's offset and trim
// and the comparator, with figures measured on the transistors of the same corner and sample
// and read at time 0 from the file named by +channel_parameters=PATH. The amplifier's input
// is the bus level, as in calibration with selector 00.

`timescale 1ns / 1ps

module channel_model (
    input  real        vrn,
    input  logic [4:0] trim,
    input  logic       half,
    input  logic       cal_en,
    input  logic       swap,
    input  logic       strobe,
    output real        out,
    output logic       decision
);

    localparam int CELLS = 6;  // trim0 to trim4, then half
    localparam real LOW_V = 0.7;
    localparam real MID_V = 1.6;
    localparam real HIGH_V = 2.5;

    // measured figures, mV, at LOW_V, MID_V and HIGH_V
    real offset_mv [0:2];
    real cell_mv [0:3*CELLS-1];
    real comparator_offset_mv [0:1];
    logic loaded = 1'b0;

    real level;
    real offset;
    real correction;
    real seen_mv;
    logic latched = 1'b0;

    // Piecewise linear through the three levels. Outside them the end segments are extended,
    // since the output range reaches 0.4 and 2.8 V.
    function automatic real at_level(input real volts, input real low, input real mid, input real high);
        if (volts < MID_V)
            return low + (mid - low) * (volts - LOW_V) / (MID_V - LOW_V);
        return mid + (high - mid) * (volts - MID_V) / (HIGH_V - MID_V);
    endfunction

    function automatic real cell_at(input int number, input real volts);
        return at_level(volts, cell_mv[3*number], cell_mv[3*number + 1], cell_mv[3*number + 2]);
    endfunction

    // parameters
    task automatic expect_value(input int fd, input string name, output real value);
        string found;
        int count;
        count = $fscanf(fd, "%s %f\n", found, value);
        if (count != 2 || found != name)
            $fatal(1, "channel_model: expected %s in the parameter file, read '%s' (%0d fields)", name, found, count);
    endtask

    initial begin
        string path;
        string levels [0:2];
        string cells [0:CELLS-1];
        int fd;

        levels = '{"0v7", "1v6", "2v5"};
        cells = '{"trim0", "trim1", "trim2", "trim3", "trim4", "half"};
        if (!$value$plusargs("channel_parameters=%s", path))
            $fatal(1, "channel_model: no +channel_parameters=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        for (int point = 0; point < 3; point++)
            expect_value(fd, {"offset_", levels[point], "_mv"}, offset_mv[point]);
        for (int number = 0; number < CELLS; number++)
            for (int point = 0; point < 3; point++)
                expect_value(fd, {cells[number], "_", levels[point], "_mv"}, cell_mv[3*number + point]);
        expect_value(fd, "comparator_offset_swap_low_mv", comparator_offset_mv[0]);
        expect_value(fd, "comparator_offset_swap_high_mv", comparator_offset_mv[1]);
        if (!$feof(fd) && $fgetc(fd) != -1)
            $fatal(1, "channel_model: %s goes on past the last parameter", path);
        $fclose(fd);
        loaded = 1'b1;
    end

    // amplifier
    always @(vrn or trim or half or loaded) begin
        level = vrn;  // sampled level, selector 00
        offset = at_level(level, offset_mv[0], offset_mv[1], offset_mv[2]);  // input pairs and followers
        correction = 0.0;  // enabled trim cells
        for (int number = 0; number < 5; number++)
            if (trim[number])
                correction += cell_at(number, level);
        if (half)
            correction += cell_at(5, level);
        out = level + 1e-3 * (offset + correction);
    end

    // comparator: the preamplifier sees inp - inm, inverted with swap high, plus its own offset
    always @(posedge strobe) begin
        seen_mv = 1e3 * (swap ? vrn - out : out - vrn);
        latched <= seen_mv + comparator_offset_mv[swap] > 0.0;
    end

    assign decision = cal_en & latched;

endmodule
