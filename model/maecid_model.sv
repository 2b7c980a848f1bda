// real-number model of the frame, stepped from the sequencer's controls
`timescale 1ns / 1ps

module maecid_model #(
    parameter real CY       = 8e-12,     // integrator feedback capacitor (F)
    parameter real QR       = 15.625e-15, // mean unit charge at vref = 2.0 V (C)
    parameter real E1       = 0.0,       // unit errors of C1..C4, relative to QR
    parameter real E2       = 0.0,
    parameter real E3       = 0.0,
    parameter real E4       = 0.0,
    parameter real EPS      = 0.0,       // radix error a circulation: finite gain and moving-plate charge
    parameter real QC       = 0.0,       // constant charge a circulation (C)
    parameter real QU       = 0.0,       // charge every digit adds whatever its value (C)
    parameter real TAU      = 1e-9,      // transfer time constant (s)
    parameter real TSETTLE  = 89e-9,     // time a transfer has inside its phase (s)
    parameter real V0       = 1.5,       // vint of the empty integrator (V)
    parameter real VHOLD    = 0.0,       // hold buffer offset (V)
    parameter real K        = 64.0       // a refresh moves the held word and null 1/K toward the new one
) (
    input  logic [30:0] ctl,
    input  real         vref,
    output real         vout
);

    // control bits, as rtl/maecid_seq.sv drives them
    localparam int HA = 0, HB = 1, N2 = 3, T = 10, CH = 11, SU = 12, SD = 13, SR = 14;
    localparam int D = 16, IR = 17, WT0 = 18, WT1 = 20, NT0 = 22, NT1 = 24;
    localparam int FW0 = 26, FW1 = 27, FN0 = 28, FN1 = 29, PR = 30;

    // these switches are closed in the safe state and take active-low controls
    localparam logic [30:0] SAFE = 31'h3ff | (31'(1) << SR) | (31'(1) << D) | (31'(1) << IR)
                                 | (31'(1) << FW0) | (31'(1) << FN0) | (31'(1) << PR);

    real settle, q, digit_charge, vint;
    real word_cap [2];
    real null_cap [2];
    int  sign, value, held_value;
    bit  unit_a, unit_b, stepped, digit_pending, word_valid, null_valid;
    logic [30:0] closed, previous;

    initial begin
        settle = 1.0 - $exp(-TSETTLE / TAU);
        q = 0.0;
        word_cap = '{0.0, 0.0};
        null_cap = '{0.0, 0.0};
        word_valid = 0;
        null_valid = 0;
        stepped = 0;
        digit_pending = 0;
        previous = SAFE;
        vout = 0.25 * vref;
    end

    function automatic real unit(input int index);
        real error;
        case (index)
            1: error = E1;
            2: error = E2;
            3: error = E3;
            default: error = E4;
        endcase
        return QR * (vref / 2.0) * (1.0 + error);
    endfunction

    function automatic real refresh(input real held, input real fresh, input bit valid);
        return valid ? held + (fresh - held) / K : fresh;
    endfunction

    always @(ctl) begin
        closed = ctl ^ SAFE;

        // frame start: integrator at unity with C1..C4 on s, also when a load restarts a frame in C
        if (closed[IR] && closed[T] && !(previous[IR] && previous[T])) begin
            q = 0.0;
            value = 0;
            stepped = 0;
            digit_pending = 0;
        end

        // C and T4: Q <- 4 (1 - eps) Q + q_c
        if (closed[CH] && !previous[CH]) begin
            q = 4.0 * (1.0 - EPS) * settle * q + QC;
            value = 4 * value;
        end

        // U1: the step's sign, and which sides take a unit
        if ((closed[SU] && !previous[SU]) || (closed[SD] && !previous[SD])) begin
            sign = closed[SU] ? 1 : -1;
            unit_a = closed[HA];
            unit_b = closed[HB];
            stepped = 1;
        end

        // U2: odd digits receive on C2 and C4
        if (closed[SR] && !previous[SR] && stepped) begin
            digit_charge = 0.0;
            if (unit_a) digit_charge += unit(closed[N2] ? 2 : 1);
            if (unit_b) digit_charge += unit(closed[N2] ? 4 : 3);
            digit_charge = sign * digit_charge;
            value += sign * (int'(unit_a) + int'(unit_b));
            stepped = 0;
            digit_pending = 1;
        end

        // Td: the digit's units reach Cy
        if (closed[T] && !previous[T] && digit_pending) begin
            q = q + settle * digit_charge + QU;
            digit_pending = 0;
        end

        // H: a word or null capacitor samples vint; a refresh of the held word averages
        vint = V0 + q / CY;
        if (closed[WT0] && !previous[WT0]) begin
            word_cap[0] = refresh(word_cap[1], vint, word_valid && value == held_value);
            word_valid = 1;
            held_value = value;
        end
        if (closed[WT1] && !previous[WT1]) begin
            word_cap[1] = refresh(word_cap[0], vint, word_valid && value == held_value);
            word_valid = 1;
            held_value = value;
        end
        if (closed[NT0] && !previous[NT0]) begin
            null_cap[0] = refresh(null_cap[1], vint, null_valid);
            null_valid = 1;
        end
        if (closed[NT1] && !previous[NT1]) begin
            null_cap[1] = refresh(null_cap[0], vint, null_valid);
            null_valid = 1;
        end

        // hold: the word capacitor in series with the null capacitor, or the preset to vlo
        if (closed[PR])
            vout = 0.25 * vref;
        else
            vout = 0.75 * vref + word_cap[closed[FW1]] - null_cap[closed[FN1]] + VHOLD;

        previous = closed;
    end

endmodule
