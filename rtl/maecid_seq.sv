// maecid sequencer: code to switch phases, one word a frame.
//
// Frame (27 clocks): Z Z, [U1 U2 Td] for digit 4, [C T4 U1 U2 Td] for digits 3..0, H H.
// The held output changes at the clock edge that ends H2.

module maecid_seq #(
    parameter int WAIT_CLOCKS    = 64,   // bias and amplifiers after reset: 6.4 us, 16x the slowest start-up
    parameter int REFRESH_CLOCKS = 512   // idle clocks before the stored word is converted again
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [9:0] code,
    output logic [24:0] ctl,      // switch controls; the bits of SAFE are active low
    output logic       busy
);

    // control bit positions
    localparam int HA = 0, HB = 1;           // loop-hold of OTA1, OTA2
    localparam int N1 = 2, N2 = 3;           // A-side near plates to node a
    localparam int N3 = 4, N4 = 5;           // B-side near plates to node b
    localparam int F1 = 6, F2 = 7;           // A-side far plates to OTA1 output
    localparam int F3 = 8, F4 = 9;           // B-side far plates to OTA2 output
    localparam int T  = 10;                  // transfer plates onto the summing node
    localparam int CH = 11;                  // series chains
    localparam int SU = 12, SD = 13, SR = 14;  // OTA inputs stepped up, down, at rest
    localparam int I  = 15;                  // Cy in the integrator's feedback
    localparam int D  = 16;                  // Cy dumped between a and b
    localparam int IR = 17;                  // integrator at unity
    localparam int SAT = 18, SAB = 19;       // hold capacitor a samples vint (top, bottom plate)
    localparam int SBT = 20, SBB = 21;       // hold capacitor b samples vint
    localparam int FA = 22, FB = 23;         // hold capacitor a or b in the buffer's feedback
    localparam int PRE = 24;                 // buffer follows vlo

    // reset, bias wait and invalid vddl: every capacitor shorted, every amplifier at unity, vout at vlo
    localparam logic [24:0] SAFE = (25'(1) << HA) | (25'(1) << HB) | (25'(1) << N1) | (25'(1) << N2)
                                 | (25'(1) << N3) | (25'(1) << N4) | (25'(1) << F1) | (25'(1) << F2)
                                 | (25'(1) << F3) | (25'(1) << F4) | (25'(1) << D)  | (25'(1) << IR)
                                 | (25'(1) << SR) | (25'(1) << FA) | (25'(1) << FB) | (25'(1) << PRE);

    localparam int PHASES = 27;
    localparam int H1 = 25, H2 = 26;

    typedef enum logic [1:0] {WAIT, IDLE, FRAME} state_t;

    state_t      state;
    logic [9:0]  code_reg;      // last code seen with LOAD
    logic        pending;       // a LOAD not yet copied into the word
    logic [9:0]  word;          // the word being converted
    logic [4:0]  phase;
    logic [9:0]  count;         // reset wait, then idle clocks since the last frame
    logic        hold_sel;      // hold capacitor that samples in this frame (0: a, 1: b)
    logic        preset;        // buffer follows vlo until the first word is held
    logic        fresh;         // the word in conversion came from a LOAD or reset

    // Booth digits of v = code - 512
    logic [9:0]  v;
    logic signed [2:0] digit [5];
    assign v = word ^ 10'h200;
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
            step        = 3'(phase) ;  // 2 U1, 3 U2, 4 Td
        end else begin
            digit_index = 3'(3 - (phase - 5) / 5);
            step        = 3'((phase - 5) % 5);
        end
    end

    // frame control
    logic start;
    // the first word (code 0 unless a load came) follows the bias wait
    assign start = (state == WAIT && count == 10'(WAIT_CLOCKS - 1))
                || (state == IDLE && (pending || count == 10'(REFRESH_CLOCKS - 1)))
                || (state == FRAME && pending && phase < H1)
                || (state == FRAME && phase == H2 && pending);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            code_reg <= '0;
            pending  <= 1'b0;
            word     <= '0;
            phase    <= '0;
            count    <= '0;
            hold_sel <= 1'b0;
            preset   <= 1'b1;
            fresh    <= 1'b1;
        end else begin
            if (load) begin
                code_reg <= code;
                pending  <= 1'b1;
            end

            case (state)
                WAIT, IDLE: begin
                    count <= count + 1'b1;
                end
                FRAME: begin
                    if (phase == H2) begin
                        hold_sel <= ~hold_sel;
                        preset   <= 1'b0;
                        state    <= IDLE;
                        count    <= '0;
                        fresh    <= 1'b0;
                    end else begin
                        phase <= phase + 1'b1;
                    end
                end
                default: state <= WAIT;
            endcase

            if (start) begin
                state <= FRAME;
                phase <= '0;
                count <= '0;
                fresh <= pending || load || state == WAIT;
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

    assign busy = pending || (state == FRAME && fresh) || state == WAIT;

    // switch pattern of the present phase
    logic signed [2:0] d;
    logic unit_a, unit_b, up, second;
    assign d      = digit[digit_index];
    assign unit_a = (d != 0);
    assign unit_b = (d == 3'sd2) || (d == -3'sd2);
    assign up     = (d >= 0);
    assign second = digit_index[0];   // odd digits use C2 and C4

    logic [24:0] pattern;
    always_comb begin
        pattern = '0;

        if (state == WAIT) begin
            pattern = SAFE;
        end else if (state != FRAME) begin
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[N1] = 1'b1;  pattern[N2] = 1'b1;
            pattern[F3] = 1'b1;  pattern[F4] = 1'b1;
            pattern[T]  = 1'b1;  pattern[SR] = 1'b1;
            pattern[I]  = 1'b1;
        end else if (phase < 2) begin
            // Z: Cy emptied between a and b, C1..C4 left at rest
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[D]  = 1'b1;  pattern[IR] = 1'b1;
            pattern[SR] = 1'b1;
        end else if (phase >= H1) begin
            // H: generator at rest, integrator holds, one hold capacitor samples
            pattern[HA] = 1'b1;  pattern[HB] = 1'b1;
            pattern[N1] = 1'b1;  pattern[N2] = 1'b1;
            pattern[F3] = 1'b1;  pattern[F4] = 1'b1;
            pattern[T]  = 1'b1;  pattern[SR] = 1'b1;
            pattern[I]  = 1'b1;
            if (hold_sel) begin
                pattern[SBT] = 1'b1;
                pattern[SBB] = (phase == H1);
            end else begin
                pattern[SAT] = 1'b1;
                pattern[SAB] = (phase == H1);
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

        // hold buffer
        if (state == WAIT) ;
        else if (preset) pattern[PRE] = 1'b1;
        else if (hold_sel) pattern[FA] = 1'b1;   // a holds while b samples
        else pattern[FB] = 1'b1;
    end

    // switches closed in the safe state take active-low controls, so that all-zero outputs,
    // as at power-up, already mean the safe state; the drivers make the non-overlap
    logic [24:0] closed;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) closed <= SAFE;
        else        closed <= pattern;
    end
    assign ctl = closed ^ SAFE;

endmodule
