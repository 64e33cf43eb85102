// Real-number model of one camstair channel: the held levels with their pedestal, the 2:1:1
// interpolation, the amplifier's offset and trim, its settling after the hold, and the
// comparator. Figures measured on the transistors of the same corner and sample are read at
// time 0: the offset and trim cells with the input path forced (as in the two passes of the
// search) and the comparator from +path_parameters=PATH, the offset and trim cells with free
// steering at three levels from +channel_parameters=PATH, and the line terms (pedestal,
// weights, settling) from +line_parameters=PATH. The trim study gives the first file alone,
// since it judges the held trim on the transistors, so the model stops if it is asked for a
// free-steering level without the second. Without the third the line terms are ideal.

`timescale 1ns / 1ps

module channel_model #(
    parameter real STEP_NS = 1.0
) (
    input  real        vrn,
    input  real        vrp,
    input  logic       hold,
    input  logic       sel_a,
    input  logic       sel_b,
    input  logic [4:0] trim,
    input  logic       half,
    input  logic       cal_en,
    input  logic       swap,
    input  logic       strobe,
    input  logic       force_n,
    input  logic       force_p,
    output real        out,
    output logic       decision
);

    localparam int CELLS = 6;  // trim0 to trim4, then half
    localparam int PATHS = 3;  // in_a (weight 2), in_b, in_c
    localparam real LOW_V = 0.7;
    localparam real MID_V = 1.6;
    localparam real HIGH_V = 2.5;
    localparam int PEDESTAL_POINTS = 5;

    // offset and trim, mV: free steering at LOW_V, MID_V and HIGH_V, then each forced path at MID_V
    real offset_mv [0:2];
    real cell_mv [0:3*CELLS-1];
    real forced_offset_mv [0:1];
    real forced_cell_mv [0:2*CELLS-1];
    real comparator_offset_mv [0:1];
    logic free_known = 1'b0;

    // line terms
    real pedestal_v [0:PEDESTAL_POINTS-1] = '{0.4, 1.0, 1.6, 2.2, 2.725};
    real pedestal_mv [0:PATHS*PEDESTAL_POINTS-1];
    real climb [0:PATHS-1];
    real weight [0:3*PATHS-1];
    real tau_ns = 0.0;
    real slew_v_per_ns = 0.0;
    logic ideal_line = 1'b1;
    logic loaded = 1'b0;

    real bus [0:PATHS-1];
    real held [0:PATHS-1];
    real held_at_hold [0:PATHS-1];
    real bus_at_hold [0:PATHS-1];
    real level;
    real target;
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

    function automatic real weight_at(input int path, input real volts);
        if (ideal_line)
            return path == 0 ? 0.5 : 0.25;
        return at_level(volts, weight[3*path], weight[3*path + 1], weight[3*path + 2]);
    endfunction

    // piecewise linear through the pedestal points, held flat beyond the ends
    function automatic real pedestal_at(input int path, input real volts);
        int first;
        if (ideal_line)
            return 0.0;
        first = PEDESTAL_POINTS * path;
        if (volts <= pedestal_v[0])
            return pedestal_mv[first];
        for (int point = 1; point < PEDESTAL_POINTS; point++)
            if (volts <= pedestal_v[point])
                return pedestal_mv[first + point - 1] + (pedestal_mv[first + point] - pedestal_mv[first + point - 1])
                    * (volts - pedestal_v[point - 1]) / (pedestal_v[point] - pedestal_v[point - 1]);
        return pedestal_mv[first + PEDESTAL_POINTS - 1];
    endfunction

    function automatic real climb_share(input int path);
        return ideal_line ? 0.0 : climb[path];
    endfunction

    // parameter files
    task automatic expect_value(input int fd, input string name, output real value);
        string found;
        int count;
        count = $fscanf(fd, "%s %f\n", found, value);
        if (count != 2 || found != name)
            $fatal(1, "channel_model: expected %s in the parameter file, read '%s' (%0d fields)", name, found, count);
    endtask

    task automatic expect_end(input int fd, input string path);
        if (!$feof(fd) && $fgetc(fd) != -1)
            $fatal(1, "channel_model: %s goes on past the last parameter", path);
        $fclose(fd);
    endtask

    function automatic int open_file(input string path);
        int fd;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        return fd;
    endfunction

    initial begin
        string path;
        string levels [0:2];
        string cells [0:CELLS-1];
        string paths [0:PATHS-1];
        string pedestal_names [0:PEDESTAL_POINTS-1];
        string forced [0:1];
        real slew_v_per_us;
        int fd;

        levels = '{"0v7", "1v6", "2v5"};
        cells = '{"trim0", "trim1", "trim2", "trim3", "trim4", "half"};
        paths = '{"a", "b", "c"};
        pedestal_names = '{"0v4", "1v0", "1v6", "2v2", "2v725"};
        forced = '{"n", "p"};

        if (!$value$plusargs("path_parameters=%s", path))
            $fatal(1, "channel_model: no +path_parameters=PATH");
        fd = open_file(path);
        for (int side = 0; side < 2; side++) begin
            expect_value(fd, {"offset_1v6_", forced[side], "_mv"}, forced_offset_mv[side]);
            for (int number = 0; number < CELLS; number++)
                expect_value(fd, {cells[number], "_1v6_", forced[side], "_mv"}, forced_cell_mv[CELLS*side + number]);
        end
        expect_value(fd, "comparator_offset_swap_low_mv", comparator_offset_mv[0]);
        expect_value(fd, "comparator_offset_swap_high_mv", comparator_offset_mv[1]);
        expect_end(fd, path);

        if ($value$plusargs("channel_parameters=%s", path)) begin
            fd = open_file(path);
            for (int point = 0; point < 3; point++)
                expect_value(fd, {"offset_", levels[point], "_mv"}, offset_mv[point]);
            for (int number = 0; number < CELLS; number++)
                for (int point = 0; point < 3; point++)
                    expect_value(fd, {cells[number], "_", levels[point], "_mv"}, cell_mv[3*number + point]);
            expect_end(fd, path);
            free_known = 1'b1;
        end

        if ($value$plusargs("line_parameters=%s", path)) begin
            fd = open_file(path);
            for (int path_index = 0; path_index < PATHS; path_index++)
                for (int point = 0; point < PEDESTAL_POINTS; point++)
                    expect_value(fd, {"pedestal_", paths[path_index], "_", pedestal_names[point], "_mv"},
                                 pedestal_mv[PEDESTAL_POINTS*path_index + point]);
            for (int path_index = 0; path_index < PATHS; path_index++)
                expect_value(fd, {"climb_", paths[path_index]}, climb[path_index]);
            for (int path_index = 0; path_index < PATHS; path_index++)
                for (int point = 0; point < 3; point++)
                    expect_value(fd, {"weight_", paths[path_index], "_", levels[point]}, weight[3*path_index + point]);
            expect_value(fd, "settle_tau_ns", tau_ns);
            expect_value(fd, "slew_v_per_us", slew_v_per_us);
            expect_end(fd, path);
            if (tau_ns <= 0.0 || slew_v_per_us <= 0.0)
                $fatal(1, "channel_model: settling needs a positive time constant and slew rate");
            slew_v_per_ns = 1e-3 * slew_v_per_us;
            ideal_line = 1'b0;
        end else
            $display("channel_model: no +line_parameters, so pedestal, weights and settling are ideal");
        loaded = 1'b1;
    end

    // sampling network: each capacitor tracks its bus, takes its pedestal at the hold, and then
    // follows its share of the bus's further climb
    always @(posedge hold) begin
        if (!free_known && !force_n && !force_p)
            $fatal(1, "channel_model: a hold with free steering, and no +channel_parameters");
        for (int path = 0; path < PATHS; path++) begin
            bus_at_hold[path] = bus[path];
            held_at_hold[path] = bus[path] + 1e-3 * pedestal_at(path, bus[path]);
            held[path] = held_at_hold[path];
        end
    end

    always @(vrn or vrp or sel_a or sel_b or hold or loaded) begin
        bus[0] = sel_a ? vrp : vrn;
        bus[1] = sel_b ? vrp : vrn;
        bus[2] = vrn;
        for (int path = 0; path < PATHS; path++)
            held[path] = hold ? held_at_hold[path] + climb_share(path) * (bus[path] - bus_at_hold[path])
                              : bus[path];
    end

    // amplifier: 2:1:1 weights, then the offset and the enabled trim cells at that level
    always @(held[0] or held[1] or held[2] or trim or half or force_n or force_p or loaded) begin
        level = 0.0;
        for (int path = 0; path < PATHS; path++)
            level += weight_at(path, held[2]) * held[path];
        if (force_n && force_p)
            $fatal(1, "channel_model: both input paths forced at %0t", $time);
        if (force_n || force_p)
            target = level + 1e-3 * forced_offset_at(force_p);
        else if (free_known)
            target = level + 1e-3 * offset_at(level);
        else
            target = level;
    end

    // A forced path is measured at MID_V only, where the search runs.
    function automatic real forced_offset_at(input logic side);
        real correction;
        correction = forced_offset_mv[side];
        for (int number = 0; number < 5; number++)
            if (trim[number])
                correction += forced_cell_mv[CELLS*side + number];
        if (half)
            correction += forced_cell_mv[CELLS*side + 5];
        return correction;
    endfunction

    function automatic real offset_at(input real volts);
        real correction;
        correction = 0.0;
        for (int number = 0; number < 5; number++)
            if (trim[number])
                correction += cell_at(number, volts);
        if (half)
            correction += cell_at(5, volts);
        return at_level(volts, offset_mv[0], offset_mv[1], offset_mv[2]) + correction;
    endfunction

    // output: a first-order step toward the target, no faster than the slew rate
    initial out = 0.0;
    always begin : settle
        real step;
        #(STEP_NS);
        if (ideal_line)
            out = target;
        else begin
            step = (target - out) * (1.0 - $exp(-STEP_NS / tau_ns));
            if (step > slew_v_per_ns * STEP_NS)
                step = slew_v_per_ns * STEP_NS;
            else if (step < -slew_v_per_ns * STEP_NS)
                step = -slew_v_per_ns * STEP_NS;
            out = out + step;
        end
    end

    // comparator: the preamplifier sees inp - inm, inverted with swap high, plus its own offset
    always @(posedge strobe) begin
        if (!free_known && !force_n && !force_p)
            $fatal(1, "channel_model: a strobe with free steering, and no +channel_parameters");
        seen_mv = 1e3 * (swap ? vrn - out : out - vrn);
        latched <= seen_mv + comparator_offset_mv[swap] > 0.0;
    end

    assign decision = cal_en & latched;

endmodule
