// Sampling control and power-up offset search of one camstair channel.
// A line starts when load is seen on a qck rising edge: the code is latched, the selector
// takes its two LSBs and the capacitors track. From the seventh rising edge on, the channel
// holds on the edge after the broadcast count equals the code's six MSBs. After rst_n rises,
// a successive-approximation search over the trim code runs twice, and the mean of the two codes
// is held before cal_done rises. The first pass forces the amplifier's tail into its N pairs and
// the second, with the comparator inputs exchanged, into its P pairs, so the mean lands midway
// between the two input paths' offsets. Each pass waits in SETTLE with its path forced and the
// trim at mid-scale before its first step.

`timescale 1ns / 1ps

module channel_ctrl #(
    // 3.5 us at 35 ns before the N pass. After the supply ramp the amplifier's PMOS bias
    // takes about 3 us to reach its operating point at the cold corners.
    parameter int SETTLE_CYCLES = 100,
    // 1.4 us before the P pass, whose path has carried no current through the N pass
    parameter int PASS_SETTLE_CYCLES = 40,
    parameter int TRACK_CYCLES  = 9,   // 0.3 us
    parameter int WAIT_CYCLES   = 29,  // hold to strobe, the instant a line is judged
    parameter int ARM_EDGES     = 6    // T1: rising edges after the load before the match is armed
) (
    input  logic       qck,
    input  logic       rst_n,
    input  logic       load,
    input  logic [7:0] di,
    input  logic [5:0] dco,
    input  logic       decision,
    output logic       hold,
    output logic       sel_a,
    output logic       sel_b,
    output logic       cal_en,
    output logic       strobe,
    output logic       swap,
    output logic       force_n,
    output logic       force_p,
    output logic [4:0] trim,
    output logic       half,
    output logic       cal_done
);

    typedef enum logic [2:0] {
        SETTLE,
        TRACK,
        WAIT,
        STROBE,
        DECIDE,
        FINISH,
        LINES
    } state_t;

    state_t      state;
    logic [6:0]  timer;
    logic [2:0]  bit_index;
    logic [4:0]  code;
    logic [4:0]  first_code;
    logic        second_pass;
    logic        repeated;

    // search
    wire        above = decision ^ second_pass;
    wire [4:0]  trial_mask = 5'b1 << bit_index;
    wire [4:0]  kept = above ? (code & ~trial_mask) : code;
    wire [5:0]  mean_sum = {1'b0, first_code} + {1'b0, kept} + 6'd1;
    wire        saturated = (kept == 5'd0) || (kept == 5'd31);

    // line
    logic [7:0] word;
    logic [2:0] edges;
    logic       armed;

    always_ff @(posedge qck or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SETTLE;
            timer       <= '0;
            bit_index   <= 3'd4;
            code        <= 5'b10000;
            first_code  <= '0;
            second_pass <= 1'b0;
            repeated    <= 1'b0;
            trim        <= 5'b10000;
            half        <= 1'b0;
            cal_en      <= 1'b0;
            cal_done    <= 1'b0;
            swap        <= 1'b0;
            force_n     <= 1'b0;
            force_p     <= 1'b0;
            strobe      <= 1'b0;
            hold        <= 1'b0;
            word        <= '0;
            edges       <= '0;
            armed       <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    cal_en  <= 1'b1;
                    trim    <= code;
                    if (!second_pass)
                        force_n <= 1'b1;
                    timer  <= timer + 7'd1;
                    if (timer == (second_pass ? PASS_SETTLE_CYCLES : SETTLE_CYCLES) - 1) begin
                        timer <= '0;
                        state <= TRACK;
                    end
                end

                TRACK: begin
                    hold  <= 1'b0;
                    trim  <= code;
                    timer <= timer + 7'd1;
                    if (timer == TRACK_CYCLES - 1) begin
                        timer <= '0;
                        hold  <= 1'b1;
                        state <= WAIT;
                    end
                end

                WAIT: begin
                    timer <= timer + 7'd1;
                    if (timer == WAIT_CYCLES - 1) begin
                        timer  <= '0;
                        strobe <= 1'b1;
                        state  <= STROBE;
                    end
                end

                STROBE: begin
                    strobe <= 1'b0;
                    state  <= DECIDE;
                end

                // The comparator's output latch holds the decision after the strobe falls,
                // so it is read one full period after the strobe edge.
                // Tracking starts here, one edge ahead of TRACK, so that each step tracks
                // for the whole of TRACK_CYCLES.
                DECIDE: begin
                    state <= TRACK;
                    hold  <= 1'b0;
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        code      <= kept | (trial_mask >> 1);
                    end else if (saturated && !repeated) begin
                        repeated  <= 1'b1;
                        bit_index <= 3'd4;
                        code      <= 5'b10000;
                    end else if (!second_pass) begin
                        first_code  <= kept;
                        second_pass <= 1'b1;
                        swap        <= 1'b1;
                        force_n     <= 1'b0;
                        force_p     <= 1'b1;
                        repeated    <= 1'b0;
                        bit_index   <= 3'd4;
                        code        <= 5'b10000;
                        state       <= SETTLE;
                    end else begin
                        trim  <= mean_sum[5:1];
                        half  <= mean_sum[0];
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    cal_en   <= 1'b0;
                    swap     <= 1'b0;
                    force_p  <= 1'b0;
                    hold     <= 1'b0;
                    cal_done <= 1'b1;
                    state    <= LINES;
                end

                LINES: begin
                    if (load) begin
                        word  <= di;
                        hold  <= 1'b0;
                        edges <= '0;
                        armed <= 1'b0;
                    end else if (!armed) begin
                        edges <= edges + 3'd1;
                        if (edges == ARM_EDGES - 1)
                            armed <= 1'b1;
                    end else if (!hold && dco == word[7:2]) begin
                        hold <= 1'b1;
                    end
                end

                default: state <= SETTLE;
            endcase
        end
    end

    assign sel_a = (state == LINES) & word[1];
    assign sel_b = (state == LINES) & word[0];

endmodule
