// seq_cases: sequencer timing cases, self-checking; prints "failures = N"
`timescale 1ns / 1ps

module seq_cases;
    localparam int REFRESH = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       load = 1'b0;
    logic [9:0] code = '0;
    logic [24:0] ctl;
    logic       busy;
    int         failures = 0;
    int         cycle = 0;

    maecid_seq #(.WAIT_CLOCKS(64), .REFRESH_CLOCKS(REFRESH)) dut (.*);

    localparam int FA = 22, FB = 23, PRE = 24, D = 16, SAT = 18, SBT = 20;

    always #50 clk = ~clk;
    always @(posedge clk) cycle <= cycle + 1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    // hold capacitor in feedback, decoded from the active-low safe bits
    wire [1:0] holder = {~ctl[FB], ~ctl[FA]};
    logic [1:0] held_before;

    // clocks from now until the other hold capacitor is in feedback (both are open for half a clock)
    task automatic clocks_to_flip(output int count);
        held_before = holder;
        count = 0;
        while ((holder == held_before || holder == 2'b00) && count < 200) begin
            @(posedge clk);
            #2;
            count++;
        end
    endtask

    task automatic pulse_load(input logic [9:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    // Booth digits of every code add back to code - 512
    logic [9:0] booth_code;
    task automatic booth_all();
        int sum;
        force dut.word = booth_code;
        for (int c = 0; c < 1024; c++) begin
            booth_code = 10'(c);
            #1;
            sum = 0;
            for (int j = 0; j < 5; j++) sum += int'(dut.digit[j]) * (4 ** j);
            check(sum == c - 512, $sformatf("booth digits of code %0d sum to %0d", c, sum));
            for (int j = 0; j < 5; j++)
                check(dut.digit[j] >= -2 && dut.digit[j] <= 2, $sformatf("digit %0d of code %0d", j, c));
        end
        release dut.word;
    endtask

    int n, start, gap;

    initial begin
        booth_all();

        // reset: all-zero outputs mean the safe state
        #1;
        check(ctl == '0 && busy == 1'b1, "outputs during reset");
        #220 rst_n = 1'b1;

        // the first word (code 0) is held 64 + 27 clocks after reset, pre until then
        n = 0;
        while (ctl[PRE] == 1'b0 && n < 200) begin
            @(posedge clk);
            #2;
            n++;
        end
        check(n >= 64 + 27 && n <= 64 + 30, $sformatf("first word held after %0d clocks", n));
        @(negedge clk);
        #2 check(holder == 2'b01, "capacitor a holds the first word");
        repeat (2) @(posedge clk);
        #2 check(busy == 1'b0, "busy low after the first word");

        // a load when idle: held 27 to 29 clocks later
        pulse_load(10'd1023);
        clocks_to_flip(n);
        check(n >= 27 && n <= 30, $sformatf("idle load held after %0d clocks", n));

        // a load early in a frame restarts it: held within 29 clocks of the second load
        repeat (5) @(posedge clk);
        pulse_load(10'd0);
        repeat (4) @(posedge clk);
        pulse_load(10'd700);
        clocks_to_flip(n);
        check(n >= 25 && n <= 30, $sformatf("early load held after %0d clocks", n));
        check(dut.word == 10'd700, "the last code wins");

        // a load in phase H: the running word is held first, the new one right after
        repeat (5) @(posedge clk);
        pulse_load(10'd100);
        wait (dut.state == 2 && dut.phase == 25);
        pulse_load(10'd900);
        clocks_to_flip(n);
        check(n <= 4, $sformatf("word loaded before H held after %0d more clocks", n));
        check(dut.word == 10'd900, "the load in H is kept");
        clocks_to_flip(n);
        check(n >= 26 && n <= 30, $sformatf("load in H held after %0d more clocks", n));

        // refresh: with no load the stored word is converted again every REFRESH + 27 clocks
        for (int k = 0; k < 3; k++) begin
            clocks_to_flip(n);
            check(n >= REFRESH + 25 && n <= REFRESH + 30, $sformatf("refresh %0d after %0d clocks", k, n));
            check(dut.word == 10'd900, "refresh converts the stored word");
            check(busy == 1'b0, "busy stays low through a refresh");
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
