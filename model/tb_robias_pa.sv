// =============================================================================
// tb_robias_pa.sv    drive staircase and two-tone runs of the model
// =============================================================================

`timescale 1ns / 1ps

module tb_robias_pa;

    real    sample_ns = 1.0;
    reg     clk = 1'b0;
    reg     enable = 1'b0;
    reg     inj_en = 1'b1;
    reg [1:0] inj_rng = 2'd2;
    real    in_i = 0.0;
    real    in_q = 0.0;
    real    out_i, out_q, icc, inj;

    robias_pa #(
        `include "params.svh"
    ) dut (
        .clk(clk), .enable(enable), .inj_en(inj_en), .inj_rng(inj_rng),
        .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q), .icc(icc), .inj(inj)
    );

    always #(sample_ns / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Staircase: one line "pavail_dbm dwell_ns" a step, one table line a step
    // -------------------------------------------------------------------------
    task automatic staircase(input string stimulus, input string table_path);
        integer source, sink, count;
        real pavail, dwell;
        source = $fopen(stimulus, "r");
        if (source == 0) begin
            $display("tb_robias_pa: cannot open %s", stimulus);
            $fatal(1);
        end
        sink = $fopen(table_path, "w");
        $fwrite(sink, "# pavail_dbm out_i out_q icc_a inj_a\n");
        while (!$feof(source)) begin
            count = $fscanf(source, "%f %f\n", pavail, dwell);
            if (count != 2) begin
                $display("tb_robias_pa: unparsed stimulus line in %s", stimulus);
                $fatal(1);
            end
            in_i = $sqrt(1.0e-3 * (10.0 ** (pavail / 10.0)));
            in_q = 0.0;
            #(dwell);
            @(negedge clk);
            $fwrite(sink, "%.6f %.12e %.12e %.12e %.12e\n", pavail, out_i, out_q, icc, inj);
        end
        $fclose(source);
        $fclose(sink);
    endtask

    // -------------------------------------------------------------------------
    // Two tones at +-spacing/2, each of amplitude tone (sqrt(W))
    // -------------------------------------------------------------------------
    task automatic two_tone(input real tone, input real spacing_hz, input real settle_ns,
                            input real record_ns, input string table_path);
        integer sink, index, count;
        real omega, time_s;
        sink = $fopen(table_path, "w");
        $fwrite(sink, "# sample_s %.12e\n", sample_ns * 1.0e-9);
        count = $rtoi(record_ns / sample_ns + 0.5);
        omega = 2.0 * 3.14159265358979 * spacing_hz / 2.0;
        for (index = -$rtoi(settle_ns / sample_ns + 0.5); index < count; index = index + 1) begin
            @(negedge clk);
            time_s = index * sample_ns * 1.0e-9;
            in_i = 2.0 * tone * $cos(omega * time_s);
            in_q = 0.0;
            @(posedge clk);
            #(sample_ns / 4.0);
            if (index >= 0)
                $fwrite(sink, "%.12e %.12e\n", out_i, out_q);
        end
        $fclose(sink);
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin : run
        string mode, stimulus, table_path;
        integer injection, range_bits;
        real tone, spacing, settle, record;
        if (!$value$plusargs("mode=%s", mode)) mode = "sweep";
        if (!$value$plusargs("table=%s", table_path)) table_path = "model_table.txt";
        if ($value$plusargs("inj=%d", injection)) inj_en = injection[0];
        if ($value$plusargs("rng=%d", range_bits)) inj_rng = range_bits[1:0];
        if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 1.0;

        repeat (4) @(posedge clk);
        enable = 1'b1;
        if (mode == "sweep") begin
            if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "stimulus.txt";
            staircase(stimulus, table_path);
        end else if (mode == "twotone") begin
            if (!$value$plusargs("tone=%f", tone)) $fatal(1, "tb_robias_pa: +tone= is needed");
            if (!$value$plusargs("spacing_hz=%f", spacing)) spacing = 1.0e6;
            if (!$value$plusargs("settle_ns=%f", settle)) settle = 2000.0;
            if (!$value$plusargs("record_ns=%f", record)) record = 2.0e9 / spacing;
            two_tone(tone, spacing, settle, record, table_path);
        end else begin
            $fatal(1, "tb_robias_pa: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
