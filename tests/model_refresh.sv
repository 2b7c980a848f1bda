// refreshes of a held word move it 1/K toward a conversion made at another vref; a load replaces it
`timescale 1ns / 1ps

module model_refresh;
    localparam real K = 8.0;
    localparam real LSB = 2.0 / 1024;
    localparam int WT0 = 18, WT1 = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic [9:0]  code = '0;
    logic [30:0] ctl;
    logic        busy;
    real         vref = 2.0;
    real         vout;
    int          failures = 0;

    maecid_seq #(.NULL_CLOCKS(96), .REFRESH_CLOCKS(96)) sequencer (.*);
    maecid_model #(.QR(15.625e-15), .K(K)) model (.ctl, .vref, .vout);

    always #50 clk = ~clk;

    wire [30:0] closed = ctl ^ model.SAFE;
    wire        sampling = closed[WT0] || closed[WT1];

    task automatic check(input real got, input real want, input string what);
        if (got - want > 1e-9 || want - got > 1e-9) begin
            failures++;
            $display("FAIL %s: %.9f, expected %.9f", what, got, want);
        end
    endtask

    function automatic real held();
        return model.word_cap[closed[27]];
    endfunction

    task automatic convert(input logic [9:0] value);
        @(negedge clk);
        code = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        while (busy !== 1'b0) @(negedge clk);
        repeat (2) @(negedge clk);
    endtask

    initial begin
        real first, target, refreshed;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        convert(10'd1023);
        check(held() - model.V0, 511 * LSB, "word 1023 at vref 2.0 V");
        first = held();

        // every later conversion of 1023 at 2.2 V lands 10 % higher
        vref = 2.2;
        target = model.V0 + 511 * LSB * 1.1;
        @(posedge sampling);
        #1;
        check(model.vint, target, "conversion at vref 2.2 V");
        refreshed = model.word_cap[closed[WT1] ? 1 : 0];
        check(refreshed, first + (target - first) / K, "first refresh moves 1/K of the way");
        @(posedge sampling);
        #1;
        check(model.word_cap[closed[WT1] ? 1 : 0], refreshed + (target - refreshed) / K, "second refresh");

        // a load of another code replaces the word
        convert(10'd0);
        check(held() - model.V0, -512 * LSB * 1.1, "load of 0 replaces the word");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
