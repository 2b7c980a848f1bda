// seq_cases: sequencer timing cases, self-checking; prints "failures = N"
`timescale 1ns / 1ps

module seq_cases;
    localparam int WAIT = 16, REST = 4, AGE = 96;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [9:0]  code = '0;
    logic [30:0] ctl;
    logic        busy;
    int          failures = 0;
    int          cycle = 0;

    maecid_seq #(.WAIT_CLOCKS(WAIT), .REST_CLOCKS(REST), .NULL_CLOCKS(AGE), .REFRESH_CLOCKS(AGE)) dut (.*);

    localparam int HA = 0, HB = 1, D = 16, IR = 17, T = 10, I = 15;
    localparam int N1 = 2, N2 = 3, F3 = 8, F4 = 9, SU = 12, SD = 13, SR = 14;
    localparam int WT0 = 18, WB0 = 19, WT1 = 20, WB1 = 21, NT0 = 22, NB0 = 23, NT1 = 24, NB1 = 25;
    localparam int FW0 = 26, FW1 = 27, FN0 = 28, FN1 = 29, PR = 30;

    always #50 clk = ~clk;
    always @(posedge clk) cycle <= cycle + 1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    // switches closed, decoded from the active-low bits of the safe state
    wire [30:0] closed = ctl ^ dut.SAFE;
    wire [1:0]  word_fb = {closed[FW1], closed[FW0]};
    wire [1:0]  null_fb = {closed[FN1], closed[FN0]};
    wire        z_phase = closed[IR] && (closed[D] || closed[I]);
    localparam logic [17:0] T4_PATTERN = 18'((1 << HA) | (1 << HB) | (1 << N1) | (1 << N2) | (1 << F3) | (1 << F4)
                                           | (1 << T) | (1 << SR) | (1 << I));
    wire        rest_phase = closed[T] && closed[I] && !closed[IR] && !closed[D];

    // switch rules that hold at every instant
    logic watching = 1'b0;
    always @(posedge clk or negedge clk) begin
        #2;
        if (watching) begin
            check(!(closed[WT0] || closed[WB0]) || !closed[FW0], "word capacitor 0 samples in the feedback");
            check(!(closed[WT1] || closed[WB1]) || !closed[FW1], "word capacitor 1 samples in the feedback");
            check(!(closed[NT0] || closed[NB0]) || !closed[FN0], "null capacitor 0 samples in the feedback");
            check(!(closed[NT1] || closed[NB1]) || !closed[FN1], "null capacitor 1 samples in the feedback");
            check($onehot(word_fb) && $onehot(null_fb), "one word and one null capacitor in the feedback");
            check(!closed[PR] || (closed[FW0] && closed[FN0]), "preset without word 0 and null 0");
            check(!closed[PR] || !(dut.state == 3 && !dut.null_frame && dut.phase > 1),
                  "preset resistors closed in a word frame");
            check(!(closed[T] && closed[IR]) || (closed[HA] && closed[HB]), "c1..c4 on s with the integrator at unity outside Z");
            check(!(closed[WB0] && !closed[WT0]) && !(closed[WB1] && !closed[WT1])
                  && !(closed[NB0] && !closed[NT0]) && !(closed[NB1] && !closed[NT1]),
                  "vcm side closed with the vint side open");
        end
    end

    task automatic pulse_load(input logic [9:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    // clocks until the feedback changes; kind 1 word, 2 null, 3 both
    task automatic next_flip(output int clocks, output int kind);
        logic [1:0] word_before, null_before;
        word_before = word_fb;
        null_before = null_fb;
        clocks = 0;
        while (word_fb == word_before && null_fb == null_before && clocks < 1000) begin
            @(posedge clk);
            #2;
            clocks++;
        end
        kind = (word_fb != word_before ? 1 : 0) + (null_fb != null_before ? 2 : 0);
    endtask

    // Booth digits of every code add back to code - 512
    logic [9:0] booth_code;
    task automatic booth_all();
        int sum;
        force dut.word = booth_code;
        force dut.null_frame = 1'b0;
        for (int c = 0; c < 1024; c++) begin
            booth_code = 10'(c);
            #1;
            sum = 0;
            for (int j = 0; j < 5; j++) sum += int'(dut.digit[j]) * (4 ** j);
            check(sum == c - 512, $sformatf("booth digits of code %0d sum to %0d", c, sum));
            for (int j = 0; j < 5; j++)
                check(dut.digit[j] >= -2 && dut.digit[j] <= 2, $sformatf("digit %0d of code %0d", j, c));
        end
        force dut.null_frame = 1'b1;
        #1;
        for (int j = 0; j < 5; j++) check(dut.digit[j] == 0, "a null frame has every digit 0");
        release dut.word;
        release dut.null_frame;
    endtask

    // first frames after reset: wait, rest, null, word; a load during the null waits for it
    task automatic start_up(input int load_at, input logic [9:0] value, input logic [9:0] expected,
                            input string name);
        int n, kind, first_z;
        rst_n = 1'b0;
        #230;
        check(ctl == '0 && busy, {name, ": outputs during reset"});
        @(negedge clk);
        rst_n = 1'b1;

        n = 0;
        while (closed == dut.SAFE && n < 100) begin
            @(posedge clk);
            #2;
            n++;
        end
        check(n == WAIT + 1, $sformatf("%s: safe state for %0d clocks after reset", name, n));
        watching = 1'b1;

        n = 0;
        while (rest_phase && n < 100) begin
            check(closed[PR], {name, ": preset held at rest"});
            @(posedge clk);
            #2;
            n++;
        end
        check(n == REST, $sformatf("%s: c1..c4 on s for %0d clocks before the first z", name, n));
        check(z_phase, {name, ": the first frame follows the rest"});
        first_z = cycle;

        fork
            begin
                if (load_at >= 0) begin
                    repeat (load_at) @(posedge clk);
                    pulse_load(value);
                end
            end
            begin
                wait (dut.phase == 25 && dut.state == 3);
                @(posedge clk);
                #2;
                check(closed[NT1] && closed[NB1] && !closed[WT1] && !closed[WT0],
                      {name, ": the first frame samples onto null capacitor 1"});
            end
        join

        next_flip(n, kind);
        check(!closed[PR] && word_fb == 2'b10 && null_fb == 2'b10 && kind == 3,
              {name, ": the first word replaces the preset with word 1 and null 1"});
        check(cycle - first_z == 54, $sformatf("%s: first word held %0d clocks after the first z",
                                                name, cycle - first_z));
        check(dut.word == expected, $sformatf("%s: first word %0d", name, dut.word));
        @(posedge clk);
        #2 check(!busy, {name, ": busy low once the first word is held"});
    endtask

    int n, kind, gap, nulls, last_null;
    logic [1:0] word_before;

    initial begin
        booth_all();

        // reset, nothing loaded: code 0 after the null
        start_up(-1, 10'd0, 10'd0, "reset");

        // a load during the wait is the first word, still after the null
        rst_n = 1'b0;
        #230;
        fork
            start_up(-1, 10'd0, 10'd700, "load in the wait");
            begin
                @(posedge rst_n);
                repeat (5) @(posedge clk);
                pulse_load(10'd700);
            end
        join

        // a load early in the first null waits for it instead of aborting it
        start_up(6, 10'd300, 10'd300, "load in the first null");

        // bottom plate released half a clock before the top
        pulse_load(10'd900);
        wait (dut.state == 3 && dut.phase == 26);
        @(posedge clk);
        #2 check(closed[WT0] && closed[WB0], "word capacitor 0 samples through h2");
        @(negedge clk);
        #2 check(closed[WT0] && !closed[WB0], "vcm side opens at the middle of h2");
        @(posedge clk);
        #2 check(!closed[WT0] && closed[FW0] && !closed[FW1], "vint side opens as the word flips");

        // every digit leaves T4 alike: through the first half of each U1 only the loop-holds, the rest
        // step and Cy's feedback are closed; the step and any idle capacitor follow at its middle
        // (code 890: digits 1 2 0 -1 -2, so unit and idle sides on both amplifiers)
        pulse_load(10'd890);
        wait (dut.state == 3 && dut.phase == 1);   // the controls show the first Z
        #2 check(closed[I] && closed[IR] && !closed[D], "cy not emptied through its own switches in the first Z");
        check(closed[T] && closed[N1] && closed[N2] && closed[F3] && closed[F4], "c1..c4 not on s in the first Z");
        wait (dut.state == 3 && dut.phase == 2);   // the controls show the second Z
        #2 check(closed[T] && closed[N1] && closed[F4] && closed[D] && closed[IR] && !closed[I],
                 "c1..c4 not on s in the first half of the second Z");
        @(negedge clk);
        #2 check(closed[17:0] == T4_PATTERN,
                 $sformatf("second half of the second Z is %b, not the pattern of T4", closed[17:0]));
        for (int k = 0; k < 5; k++) begin
            if (k > 0) begin
                wait (dut.state == 3 && dut.phase == 2 + 5 * k);   // the controls show T4
                @(negedge clk);
                #2 check(closed[17:0] == T4_PATTERN,
                         $sformatf("digit %0d: second half of T4 is %b", 4 - k, closed[17:0]));
            end
            wait (dut.state == 3 && dut.phase == 3 + 5 * k);   // the controls lag the state by a clock
            #2 check(closed[17:0] == 18'((1 << HA) | (1 << HB) | (1 << SR) | (1 << I)),
                     $sformatf("digit %0d: first half of U1 is %b", 4 - k, closed[17:0]));
            @(negedge clk);
            #2 check(closed[SU] || closed[SD], $sformatf("digit %0d: no step in the second half of U1", 4 - k));
            check(closed[HA] != (closed[N1] || closed[N2]) && closed[HB] != (closed[F3] || closed[F4]),
                  $sformatf("digit %0d: a side with neither loop-hold nor a capacitor in U1", 4 - k));
            @(posedge clk);
        end

        // a load when idle: held 27 to 30 clocks later
        repeat (3) @(posedge clk);
        pulse_load(10'd1023);
        next_flip(n, kind);
        check(kind == 1 && n >= 27 && n <= 30, $sformatf("idle load held after %0d clocks", n));

        // a load early in a frame restarts it: held within 29 clocks of the second load
        repeat (5) @(posedge clk);
        pulse_load(10'd0);
        repeat (4) @(posedge clk);
        pulse_load(10'd700);
        next_flip(n, kind);
        check(kind == 1 && n >= 25 && n <= 30, $sformatf("early load held after %0d clocks", n));
        check(dut.word == 10'd700, "the last code wins");

        // a load in phase H: the running word is held first, the new one right after
        repeat (5) @(posedge clk);
        pulse_load(10'd100);
        wait (dut.state == 3 && dut.phase == 25);
        pulse_load(10'd901);
        next_flip(n, kind);
        check(kind == 1 && n <= 4, $sformatf("word loaded before H held after %0d more clocks", n));
        next_flip(n, kind);
        check(kind == 1 && n >= 26 && n <= 30, $sformatf("load in H held after %0d more clocks", n));
        check(dut.word == 10'd901, "the load in H is kept");

        // idle: null and word refreshed in turn; a null flip keeps the word, a word flip keeps the null
        nulls = 0;
        for (int k = 0; k < 6; k++) begin
            word_before = word_fb;
            next_flip(n, kind);
            check(kind == 1 || kind == 2, $sformatf("refresh %0d changes one capacitor pair", k));
            check(n <= AGE + 30, $sformatf("refresh %0d after %0d clocks", k, n));
            check(busy == 1'b0, "busy stays low through a refresh");
            if (kind == 2) nulls++;
            else check(dut.word == 10'd901, "refresh converts the stored word");
        end
        check(nulls == 3, $sformatf("%0d of 6 refreshes are nulls", nulls));

        // a load during a null frame, once a null is held, restarts with the word
        wait (dut.state == 3 && dut.null_frame && dut.phase == 8);
        pulse_load(10'd64);
        #2 check(dut.state == 3 && !dut.null_frame, "a load aborts a null frame once a null is held");
        check(busy, "busy with the load");
        next_flip(n, kind);
        check(kind == 1 && n <= 28 && dut.word == 10'd64, $sformatf("word after the aborted null in %0d clocks", n));

        // loads every 60 clocks: a null is still held every AGE clocks or soon after
        last_null = cycle;
        gap = 0;
        fork
            begin
                for (int k = 0; k < 12; k++) begin
                    repeat (58) @(posedge clk);
                    pulse_load(10'(100 + k));
                end
            end
            begin
                repeat (7) begin
                    next_flip(n, kind);
                    if (kind == 2) begin
                        if (cycle - last_null > gap) gap = cycle - last_null;
                        last_null = cycle;
                    end
                end
            end
        join
        check(gap > 0 && gap <= AGE + 2 * 60 + 30, $sformatf("nulls %0d clocks apart under loads", gap));

        // reset clears the null: the next load waits for a new null
        start_up(3, 10'd511, 10'd511, "reset after operation");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
