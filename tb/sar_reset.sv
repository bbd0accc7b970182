// ============================================================================
// sar_reset.sv : unknown outputs of the search after reset
// ============================================================================
`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD_NS = 50.0;

    logic       clk;
    logic       rst_n;
    logic       ready;
    logic       comp;
    logic       inj_en;
    logic [5:0] code;
    logic       cal, inj_on, cal_done;

    logic       clock_on = 1'b0;
    logic       reset_seen = 1'b0;
    int         unknown_outputs = 0;
    int         samples = 0;
    int         seed = 20261223;

    sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .ready   (ready),
        .comp    (comp),
        .inj_en  (inj_en),
        .code    (code),
        .cal     (cal),
        .inj_on  (inj_on),
        .cal_done(cal_done)
    );

    // ------------------------------------------------------------------------
    // Clock, started and stopped by the sequence
    // ------------------------------------------------------------------------
    always begin
        wait (clock_on);
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------
    // Every output bit is sampled 1 ns after each clock edge and after each
    // input change, from the first time rst_n is seen low.
    logic [8:0] outputs;
    assign outputs = {code, cal, inj_on, cal_done};

    always @(negedge rst_n) reset_seen = 1'b1;

    task automatic sample(input string where);
        #1;
        if (!reset_seen) return;
        samples++;
        for (int index = 0; index < 9; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("unknown output bit %0d (%b) after %s at %0t", index, outputs, where, $time);
            end
    endtask

    always @(clk) sample("clk");
    always @(rst_n or ready or inj_en or comp) sample("an input");

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------
    // Decides at each falling edge while cal is high, from a seeded draw, and
    // is low while cal is low as the cell's output is. Before reset it is
    // driven unknown by the sequence instead.
    logic drive_comp = 1'b0;
    logic decision = 1'b0;

    always @(negedge clk) if (cal === 1'b1) decision = $urandom(seed) % 2;
    always @(*) if (drive_comp) comp = cal & decision;

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    task automatic glitch_inputs(input int count);
        for (int step = 0; step < count; step++) begin
            #(1 + $urandom(seed) % 13);
            case ($urandom(seed) % 4)
                0: ready  = $urandom(seed) % 2;
                1: inj_en = $urandom(seed) % 2;
                2: if (!drive_comp) comp = $urandom(seed) % 2;
                3: ready  = 1'bx;
            endcase
        end
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        // power-up: clock, reset and inputs unknown or floating
        clk    = 1'bx;
        rst_n  = 1'bx;
        ready  = 1'bz;
        inj_en = 1'bx;
        comp   = 1'bz;
        #40;

        // inputs glitch and the clock runs before reset
        clk = 1'b0;
        clock_on = 1'b1;
        glitch_inputs(40);

        // reset asserted with the clock stopped and the inputs unknown
        clock_on = 1'b0;
        #30;
        rst_n  = 1'b0;
        ready  = 1'bx;
        inj_en = 1'bz;
        comp   = 1'bx;
        #100;

        // clock back, inputs glitching under reset
        clock_on = 1'b1;
        glitch_inputs(60);
        ready  = 1'b1;
        inj_en = 1'b0;
        drive_comp = 1'b1;
        wait_edges(3);

        // release at a rising edge, then a whole search
        rst_n = 1'b1;
        wait_edges(120);

        // inj_en toggled after cal_done
        repeat (6) begin
            #(7 + $urandom(seed) % 40);
            inj_en = ~inj_en;
            wait_edges(4);
        end

        // a rst_n glitch of 2 ns in mid-search
        #13 rst_n = 1'b0;
        #2  rst_n = 1'b1;
        wait_edges(40);

        // supply fault in mid-search, parked, ready back
        #17 ready = 1'b0;
        wait_edges(20);
        #9  ready = 1'b1;
        wait_edges(60);

        // a ready glitch shorter than a cycle, then a new reset pulse
        #21 rst_n = 1'b0;
        wait_edges(2);
        #31 rst_n = 1'b1;
        wait_edges(30);
        #5  ready = 1'b0;
        #10 ready = 1'b1;
        wait_edges(120);

        // reset asserted and released between edges, with inj_en high
        inj_en = 1'b1;
        #44 rst_n = 1'b0;
        #3  rst_n = 1'b1;
        wait_edges(130);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
