// seq_reset: unknown outputs of the sequencer after reset; prints "unknown_outputs = N"
`timescale 1ns / 1ps

module seq_reset;
    localparam int WAIT = 0, REST = 1, IDLE = 2, FRAME = 3;
    localparam int STRETCH = 120;   // clocks after a mid-run reset: wait, rest, null and word frames

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        load = 1'bx;
    logic [9:0]  code = 'x;
    logic [30:0] ctl, gate_ctl;
    logic        busy, gate_busy;
    int          unknown = 0;
    int          samples = 0;
    bit          watching = 1'b0;

    // the RTL gives the bench its cues; its Yosys netlist, whose muxes and enables pass an unknown select
    // on as x, is watched beside it, since an RTL case or index on an unknown value can hide one
    maecid_seq dut (.*);
    maecid_seq_gates gates (.clk, .rst_n, .load, .code, .ctl(gate_ctl), .busy(gate_busy));

    always #50 clk = ~clk;

    // every output bit of both, as a bit that is not 0 or 1 counts once at each look
    task automatic look(input string when);
        logic [63:0] outputs;
        string name;
        outputs = {gate_busy, gate_ctl, busy, ctl};
        samples++;
        for (int b = 0; b < 64; b++) begin
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                unknown++;
                if (unknown <= 20) begin
                    name = $sformatf("%s ctl[%0d]", b < 32 ? "rtl" : "netlist", b % 32);
                    if (b % 32 == 31) name = b < 32 ? "rtl busy" : "netlist busy";
                    $display("FAIL at %0t ns, %s: %s is %b", $time, when, name, outputs[b]);
                end
            end
        end
    endtask

    // both clock edges, since the controls also change at the falling edge, and any change between them
    always @(posedge clk or negedge clk) begin
        #1;
        if (watching) look(clk ? "after the rising edge" : "after the falling edge");
    end
    always @(ctl or busy or gate_ctl or gate_busy) begin
        #0.001;   // once the time step has settled, since zero-delay flops update over several delta cycles
        if (watching) look("on a change");
    end

    // the bench stops without a figure if a state it drives towards never comes
    task automatic wait_for(input int state, input int phase, input bit null_frame, input string what);
        int clocks = 0;
        while (!(dut.state == state && (state != FRAME || (dut.phase == phase && dut.null_frame == null_frame)))) begin
            @(posedge clk);
            clocks++;
            if (clocks > 2000) $fatal(1, "seq_reset: %s never came", what);
        end
    endtask

    // reset asserted at an offset after a rising edge, held for a width, both in ns
    task automatic pulse_reset(input int offset, input int width);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #1 look("as reset is asserted");
        #(width - 1);
        rst_n = 1'b1;
    endtask

    task automatic pulse_load(input logic [9:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code = 'x;
    endtask

    initial begin
        // power-up: reset with load and code still unknown, then load low and the code bus left floating
        #30 rst_n = 1'b0;
        watching = 1'b1;
        #1 look("as reset is asserted at power-up");
        #99 load = 1'b0;
        #130 rst_n = 1'b1;

        // first null, first word from reset, a load and the refreshes of an idle sequencer
        repeat (300) @(posedge clk);
        pulse_load(10'd640);
        repeat (1200) @(posedge clk);

        // a reset when idle, then resets in the wait and in the rest
        pulse_reset(10, 200);
        wait_for(WAIT, 0, 1'b0, "the wait");
        repeat (5) @(posedge clk);
        pulse_reset(60, 70);
        wait_for(REST, 0, 1'b0, "the rest");
        pulse_reset(0, 100);
        repeat (STRETCH) @(posedge clk);

        // resets in every phase of the first null frame, each reset bringing the next first null, and in
        // every phase of a word frame, at offsets and widths spread across the clock
        for (int phase = 0; phase < 27; phase++) begin
            wait_for(FRAME, phase, 1'b1, $sformatf("phase %0d of the first null", phase));
            pulse_reset((phase * 37) % 100, 3 + (phase * 53) % 250);
        end
        repeat (STRETCH) @(posedge clk);
        for (int phase = 0; phase < 27; phase++) begin
            pulse_load(10'(phase * 37 + 11));
            wait_for(FRAME, phase, 1'b0, $sformatf("phase %0d of a word frame", phase));
            pulse_reset((phase * 71 + 50) % 100, 3 + (phase * 29) % 250);
            repeat (STRETCH) @(posedge clk);
        end

        // a reset with load high through its release, and one in a refresh null
        fork
            pulse_reset(20, 150);
            begin
                @(negedge clk);
                code = 10'd1023;
                load = 1'b1;
                repeat (3) @(negedge clk);
                load = 1'b0;
                code = 'x;
            end
        join
        repeat (STRETCH) @(posedge clk);
        wait_for(IDLE, 0, 1'b0, "idle");
        wait_for(FRAME, 12, 1'b1, "a refresh null");
        pulse_reset(45, 500);

        // a long stretch after the last reset, past a refresh of both null and word
        repeat (1200) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
