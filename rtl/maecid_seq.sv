module maecid_seq #(
    parameter int WAIT_CLOCKS    = 16,   // bias and amplifiers after reset: 1.6 us, 4x the slowest start-up
    parameter int REST_CLOCKS    = 4,    // c1..c4 on s before the first frame
    parameter int NULL_CLOCKS    = 512,  // a null is due this long after the last one
    parameter int REFRESH_CLOCKS = 512   // the stored word is converted again this long after the last word
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [9:0]  code,
    output logic [30:0] ctl,      // switch controls; the bits of SAFE are active low
    output logic        busy
);

    // control bit positions
    localparam int HA = 0, HB = 1;             // loop-hold of OTA1, OTA2
    localparam int N1 = 2, N2 = 3;             // A-side near plates to node a
    localparam int N3 = 4, N4 = 5;             // B-side near plates to node b
    localparam int F1 = 6, F2 = 7;             // A-side far plates to OTA1 output
    localparam int F3 = 8, F4 = 9;             // B-side far plates to OTA2 output
    localparam int T  = 10;                    // transfer plates onto the summing node
    localparam int CH = 11;                    // series chains
    localparam int SU = 12, SD = 13, SR = 14;  // OTA inputs stepped up, down, at rest
    localparam int I  = 15;                    // Cy in the integrator's feedback
    localparam int D  = 16;                    // Cy dumped between a and b
    localparam int IR = 17;                    // integrator at unity
    localparam int WT0 = 18, WB0 = 19;         // word capacitor 0 samples: top on vint, bottom on vcm
    localparam int WT1 = 20, WB1 = 21;         // word capacitor 1
    localparam int NT0 = 22, NB0 = 23;         // null capacitor 0 samples: g-side plate on vint, other on vcm
    localparam int NT1 = 24, NB1 = 25;         // null capacitor 1
    localparam int FW0 = 26, FW1 = 27;         // word capacitor in the buffer's feedback
    localparam int FN0 = 28, FN1 = 29;         // null capacitor in the buffer's feedback
    localparam int PR  = 30;                   // preset resistors around the buffer

    localparam int BITS = 31;
    localparam logic [BITS-1:0] BOTTOMS = (31'(1) << WB0) | (31'(1) << WB1) | (31'(1) << NB0) | (31'(1) << NB1);

    // reset, bias wait and invalid vddl: every core capacitor shorted, every amplifier at unity,
    // vout preset to vlo by the resistors, with word 0 and null 0 in the feedback
    localparam logic [BITS-1:0] SAFE = (31'(1) << HA) | (31'(1) << HB) | (31'(1) << N1) | (31'(1) << N2)
                                     | (31'(1) << N3) | (31'(1) << N4) | (31'(1) << F1) | (31'(1) << F2)
                                     | (31'(1) << F3) | (31'(1) << F4) | (31'(1) << D)  | (31'(1) << IR)
                                     | (31'(1) << SR) | (31'(1) << FW0) | (31'(1) << FN0) | (31'(1) << PR);

    localparam int H1 = 25, H2 = 26;   // last phases of the 27

    typedef enum logic [1:0] {WAIT, REST, IDLE, FRAME} state_t;

    state_t      state;
    logic [9:0]  code_reg;      // last code seen with LOAD
    logic        pending;       // a word not yet started: a LOAD, or the first word after reset
    logic [9:0]  word;          // the word of the last word frame
    logic        null_frame;    // the running frame converts the null
    logic [4:0]  phase;
    logic [9:0]  count;         // wait and rest clocks
    logic [9:0]  null_age;      // clocks since the last null was held
    logic [9:0]  word_age;      // clocks since the last word was held
    logic        null_valid;    // a null has been converted since reset
    logic        word_sel;      // word capacitor in the feedback
    logic        null_sel;      // null capacitor in the feedback
    logic        preset;        // resistors hold vout at vlo until the first word
    logic        fresh;         // the running word came from a LOAD or reset

    // Booth digits of v = code - 512; a null frame converts v = 0
    logic [9:0]  v;
    logic signed [2:0] digit [5];
    assign v = null_frame ? 10'd0 : word ^ 10'h200;
    always_comb begin
        for (int j = 0; j < 5; j++) begin
            digit[j] = -3'sd2 * $signed({2'b00, v[2*j+1]})
                     + $signed({2'b00, v[2*j]})
                     + ((j == 0) ? 3'sd0 : $signed({2'b00, v[2*j-1]}));
        end
    end

    // position in the frame
    logic [2:0] digit_index;    // 4 .. 0
    logic [2:0] step;           // 0 C, 1 T4, 2 U1, 3 U2, 4 Td
    always_comb begin
        if (phase < 2) begin
            digit_index = 3'd4;
            step        = 3'd7;
        end else if (phase < 5) begin
            digit_index = 3'd4;
            step        = 3'(phase);   // 2 U1, 3 U2, 4 Td
        end else begin
            digit_index = 3'(3 - (phase - 5) / 5);
            step        = 3'((phase - 5) % 5);
        end
    end

    // frame choice
    logic frame_done, null_ready, word_wanted, null_due, refresh_due, boundary, restart, start, start_null;
    assign frame_done  = state == FRAME && phase == H2;
    assign null_ready  = null_valid || (frame_done && null_frame);
    assign word_wanted = pending || load;
    assign null_due    = null_age >= 10'(NULL_CLOCKS - 1) && !(frame_done && null_frame);
    assign refresh_due = word_age >= 10'(REFRESH_CLOCKS - 1) && !(frame_done && !null_frame);
    assign boundary    = (state == REST && count == 10'(REST_CLOCKS - 1)) || state == IDLE || frame_done;

    // a load restarts a word frame before H; it aborts a null frame only once a null is held
    assign restart = state == FRAME && phase < H1 && word_wanted && (!null_frame || null_valid);

    always_comb begin
        start      = 1'b0;
        start_null = 1'b0;
        if (restart) begin
            start = 1'b1;
        end else if (boundary) begin
            if (!null_ready) begin
                start      = 1'b1;
                start_null = 1'b1;
            end else if (word_wanted) begin
                start = 1'b1;
            end else if (null_due) begin
                start      = 1'b1;
                start_null = 1'b1;
            end else if (refresh_due) begin
                start = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            code_reg   <= '0;
            pending    <= 1'b1;
            word       <= '0;
            null_frame <= 1'b0;
            phase      <= '0;
            count      <= '0;
            null_age   <= '0;
            word_age   <= '0;
            null_valid <= 1'b0;
            word_sel   <= 1'b0;
            null_sel   <= 1'b0;
            preset     <= 1'b1;
            fresh      <= 1'b1;
        end else begin
            if (load) begin
                code_reg <= code;
                pending  <= 1'b1;
            end

            if (state != WAIT && state != REST) begin
                if (!null_due)    null_age <= null_age + 1'b1;
                if (!refresh_due) word_age <= word_age + 1'b1;
            end

            case (state)
                WAIT: begin
                    count <= count + 1'b1;
                    if (count == 10'(WAIT_CLOCKS - 1)) begin
                        state <= REST;
                        count <= '0;
                    end
                end
                REST: count <= count + 1'b1;
                FRAME: phase <= phase + 1'b1;
                default: ;
            endcase

            // the free capacitor has sampled: it takes its place in the feedback
            if (frame_done) begin
                state <= IDLE;
                if (null_frame) begin
                    null_valid <= 1'b1;
                    null_age   <= '0;
                    if (!preset) null_sel <= ~null_sel;
                end else begin
                    word_sel <= ~word_sel;
                    word_age <= '0;
                    fresh    <= 1'b0;
                    if (preset) begin
                        null_sel <= ~null_sel;
                        preset   <= 1'b0;
                    end
                end
            end

            if (start) begin
                state      <= FRAME;
                phase      <= '0;
                null_frame <= start_null;
                if (!start_null) begin
                    fresh <= word_wanted || preset;
                    if (load) begin
                        word    <= code;
                        pending <= 1'b0;
                    end else if (pending) begin
                        word    <= code_reg;
                        pending <= 1'b0;
                    end
                end
            end
        end
    end

    assign busy = preset || pending || (state == FRAME && !null_frame && fresh);

    // switch pattern of the present phase
    logic signed [2:0] d;
    logic unit_a, unit_b, up, second;
    assign d      = digit[digit_index];
    assign unit_a = (d != 0);
    assign unit_b = (d == 3'sd2) || (d == -3'sd2);
    assign up     = (d >= 0);
    assign second = digit_index[0];   // odd digits use C2 and C4

    // C1..C4 on s: near plates of C1 and C2 on a, far plates of C3 and C4 on OTA2's output
    localparam logic [BITS-1:0] ON_S = (31'(1) << N1) | (31'(1) << N2) | (31'(1) << F3) | (31'(1) << F4)
                                     | (31'(1) << T);
    logic [BITS-1:0] pattern;
    always_comb begin
        pattern = '0;

        if (state == WAIT) begin
            pattern = SAFE;
        end else if (state != FRAME) begin
            // rest: c1..c4 on s, cy in the feedback
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[N1] = 1'b1;  pattern[N2] = 1'b1;
            pattern[F3] = 1'b1;  pattern[F4] = 1'b1;
            pattern[T]  = 1'b1;  pattern[SR] = 1'b1;
            pattern[I]  = 1'b1;
        end else if (phase < 2) begin
            // Z: in the first, Cy emptied through its own switches with the integrator at unity, so that a
            // word's charge never passes through OTA1 and OTA2, and C1..C4 at rest on s. The second
            // repeats a circulation's C and T4 (first_half below has the C part): Cy on a and b with the
            // integrator at unity, then back in the feedback with C1..C4 on s, so that the first digit's
            // U1 follows the same edges as every other digit's
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[SR] = 1'b1;  pattern[I]  = 1'b1;
            pattern = pattern | ON_S;
            if (phase == 0) pattern[IR] = 1'b1;
        end else if (phase >= H1) begin
            // H: c1..c4 off s, so that a kick on vcm moves vint only with it
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[N1] = 1'b1;  pattern[N2] = 1'b1;
            pattern[F3] = 1'b1;  pattern[F4] = 1'b1;
            pattern[SR] = 1'b1;  pattern[I]  = 1'b1;
            if (null_frame) begin
                pattern[null_sel ? NT0 : NT1] = 1'b1;
                pattern[null_sel ? NB0 : NB1] = 1'b1;
            end else begin
                pattern[word_sel ? WT0 : WT1] = 1'b1;
                pattern[word_sel ? WB0 : WB1] = 1'b1;
            end
        end else begin
            case (step)
                3'd0: begin
                    // C: Cy dumped into both chains
                    pattern[N1] = 1'b1;  pattern[CH] = 1'b1;  pattern[F2] = 1'b1;
                    pattern[N3] = 1'b1;  pattern[F4] = 1'b1;
                    pattern[D]  = 1'b1;  pattern[IR] = 1'b1;
                    pattern[SR] = 1'b1;
                end
                3'd2: begin
                    // U1: step away; a side without a unit holds its capacitor in the loop
                    pattern[I] = 1'b1;
                    pattern[up ? SU : SD] = 1'b1;
                    if (unit_a) pattern[HA] = 1'b1;
                    else begin
                        pattern[second ? N2 : N1] = 1'b1;
                        pattern[second ? F2 : F1] = 1'b1;
                    end
                    if (unit_b) pattern[HB] = 1'b1;
                    else begin
                        pattern[second ? N4 : N3] = 1'b1;
                        pattern[second ? F4 : F3] = 1'b1;
                    end
                end
                3'd3: begin
                    // U2: step back with one capacitor in each loop
                    pattern[I]  = 1'b1;
                    pattern[SR] = 1'b1;
                    pattern[second ? N2 : N1] = 1'b1;
                    pattern[second ? F2 : F1] = 1'b1;
                    pattern[second ? N4 : N3] = 1'b1;
                    pattern[second ? F4 : F3] = 1'b1;
                end
                default: begin
                    // T4 and Td: every capacitor onto the summing node
                    pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
                    pattern[N1] = 1'b1;  pattern[N2] = 1'b1;
                    pattern[F3] = 1'b1;  pattern[F4] = 1'b1;
                    pattern[T]  = 1'b1;  pattern[SR] = 1'b1;
                    pattern[I]  = 1'b1;
                end
            endcase
        end

        // hold buffer: one word and one null capacitor in series, or the preset, which ends as the first
        // word frame starts so that the charge of its switches leaves with word 0 and null 0 at the flip
        if (state != WAIT) begin
            pattern[word_sel ? FW1 : FW0] = 1'b1;
            pattern[null_sel ? FN1 : FN0] = 1'b1;
            pattern[PR] = preset && !(state == FRAME && !null_frame);
        end
    end

    // first half of U1: every digit leaves T4 the same way, both amplifiers on loop-hold, no step
    // and C1..C4 off, so that the charge of the opening transfer switches splits alike whatever the
    // digit; the idle capacitors join their loops and the inputs step at the middle of U1.
    // First half of the second Z: Cy on a and b with the integrator at unity, as in C, while C1..C4
    // stay on s, which takes whatever the last frame's transfers left on them, so that every frame
    // starts from rest
    localparam logic [BITS-1:0] LOOP_HOLD = (31'(1) << HA) | (31'(1) << HB) | (31'(1) << SR) | (31'(1) << I);
    localparam logic [BITS-1:0] Z_DUMP = (31'(1) << HA) | (31'(1) << HB) | (31'(1) << SR) | (31'(1) << D)
                                       | (31'(1) << IR) | ON_S;
    localparam logic [BITS-1:0] HOLD_BITS = (31'(1) << FW0) | (31'(1) << FW1) | (31'(1) << FN0)
                                          | (31'(1) << FN1) | (31'(1) << PR);
    logic u1, z2;
    logic [BITS-1:0] first_half;
    assign u1 = state == FRAME && phase >= 2 && phase < H1 && step == 3'd2;
    assign z2 = state == FRAME && phase == 1;
    assign first_half = u1 ? LOOP_HOLD | (pattern & HOLD_BITS) : z2 ? Z_DUMP | (pattern & HOLD_BITS) : pattern;

    // second half: as the phase's pattern, except at the end of H2, where the vcm-side sampling
    // switch opens half a clock before the vint side, so that the charge of the vint-side switch,
    // which depends on the code, stays off the capacitor
    logic [BITS-1:0] second_half;
    assign second_half = frame_done ? pattern & ~BOTTOMS : pattern;

    // switches closed: a flop on each clock edge, their exclusive-or the output, so that a bit
    // changes only at the edge that sets it. Switches closed in the safe state take active-low
    // controls, so that all-zero outputs, as at power-up, already mean the safe state; the drivers
    // make the non-overlap
    logic [BITS-1:0] rise, fall, later;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise  <= SAFE;
            later <= SAFE;
        end else begin
            rise  <= first_half ^ fall;
            later <= second_half;
        end
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fall <= '0;
        else        fall <= later ^ rise;
    end

    assign ctl = rise ^ fall ^ SAFE;

endmodule
