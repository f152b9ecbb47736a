// ---------------------------------------------------------------------------
// sar_logic_tb.sv    self-checking testbench of the SAR logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real HALF       = 62.5;
    localparam int  EDGE_LIMIT = 3000;

    logic       clk      = 1'b0;
    logic       start    = 1'b0;
    logic       en;
    logic       cmp      = 1'b0;
    logic       cmp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;

    logic       clock_on = 1'b0;
    int         ain_code = 0;
    int         passed   = 0;
    int         failed   = 0;
    int         unknowns = 0;
    int         edges    = 0;
    int         done_count;
    int         cmp_clk_count;

    sar_logic dut (
        .clk     (clk),
        .start   (start),
        .en      (en),
        .cmp     (cmp),
        .cmp_clk (cmp_clk),
        .dac     (dac),
        .code    (code),
        .done    (done)
    );

    // -----------------------------------------------------------------------
    // Clock and comparator
    // -----------------------------------------------------------------------

    always begin
        #(HALF);
        if (clock_on)
            clk = ~clk;
    end

    // The input sits in the middle of code ain_code, so that the ideal result
    // is ain_code itself.
    always @(posedge cmp_clk)
        cmp <= #2 (ain_code + 0.5 > real'(dac));

    always @(posedge cmp_clk)
        cmp_clk_count++;

    always @(posedge done)
        done_count++;

    // -----------------------------------------------------------------------
    // Check helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %t: %s", $realtime, message);
        end
    endtask

    // $isunknown of a concatenation reports X on known operands in Icarus 13,
    // so the reduction XOR stands in.
    function automatic bit known();
        return (^{cmp_clk, dac, code, done}) !== 1'bx;
    endfunction

    task automatic check_known(input string where);
        if (!known())
            unknowns++;
        check(known(), $sformatf("unknown output %s", where));
    endtask

    // -----------------------------------------------------------------------
    // Reference sequence
    // -----------------------------------------------------------------------

    int         expect_sync  = 0;
    bit         expect_busy  = 0;
    int         expect_step  = 0;
    int         expect_ain   = 0;
    logic [9:0] expect_dac   = '0;
    logic [9:0] expect_code  = '0;
    bit         expect_done  = 0;

    task automatic expect_reset();
        expect_sync = 0;
        expect_busy = 0;
        expect_step = 0;
        expect_dac  = '0;
        expect_code = '0;
        expect_done = 0;
    endtask

    // At edge k of a conversion the bits above the one decided there come
    // from the ideal result, and the next lower bit is under trial.
    task automatic expect_edge();
        int low;
        expect_done = 0;
        if (expect_sync < 2) begin
            expect_sync++;
        end else if (!expect_busy) begin
            if (start) begin
                expect_busy = 1;
                expect_step = 0;
                expect_ain  = ain_code;
            end
        end else begin
            expect_step++;
            if (expect_step == 11) begin
                expect_busy = 0;
                expect_dac  = '0;
                expect_code = expect_ain[9:0];
                expect_done = 1;
            end else begin
                low        = 11 - expect_step;
                expect_dac = (expect_ain[9:0] & ~((10'd1 << low) - 10'd1)) | (10'd1 << (low - 1));
            end
        end
    endtask

    task automatic compare(input string where);
        check_known(where);
        check(dac === expect_dac,
              $sformatf("dac %0d, expected %0d %s", dac, expect_dac, where));
        check(code === expect_code,
              $sformatf("code %0d, expected %0d %s", code, expect_code, where));
        check(done === expect_done,
              $sformatf("done %b, expected %b %s", done, expect_done, where));
        check(cmp_clk === (~clk & expect_busy & (expect_dac != 0)),
              $sformatf("cmp_clk %b with clk %b, busy %b and dac %0d %s", cmp_clk, clk, expect_busy,
                        expect_dac, where));
    endtask

    always @(posedge clk) begin
        edges++;
        if (en === 1'b1)
            expect_edge();
        #1 compare("after a rising edge");
        if (edges > EDGE_LIMIT) begin
            check(0, "edge limit reached");
            $fatal(1, "testbench did not finish");
        end
    end

    always @(negedge clk)
        #1 compare("after a falling edge");

    always @(negedge en) begin
        expect_reset();
        #1 compare("after en fell");
    end

    always @(posedge en)
        expect_sync = 0;

    // -----------------------------------------------------------------------
    // Stimulus helpers
    // -----------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Launch start on a falling edge for one cycle.
    task automatic pulse_start();
        @(negedge clk) start <= 1'b1;
        @(negedge clk) start <= 1'b0;
    endtask

    task automatic convert(input int value);
        int first_edge;
        int first_pulses;
        int first_done;

        ain_code     = value;
        @(negedge clk) start <= 1'b1;
        @(posedge clk) #0.5;
        first_edge   = edges;
        first_pulses = cmp_clk_count;
        first_done   = done_count;
        @(negedge clk) start <= 1'b0;

        while (done !== 1'b1 && edges < first_edge + 20)
            @(posedge clk) #1;
        check(edges - first_edge == 11,
              $sformatf("done %0d edges after start was sampled, expected 11", edges - first_edge));
        check(code === value[9:0], $sformatf("code %0d for input %0d", code, value));
        check(cmp_clk_count - first_pulses == 10,
              $sformatf("%0d cmp_clk pulses in a conversion, expected 10", cmp_clk_count - first_pulses));
        @(posedge clk) #1;
        check(done === 1'b0, "done high for more than one cycle");
        check(done_count - first_done == 1, "not exactly one done in a conversion");
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int values[] = '{0, 1, 2, 511, 512, 513, 1022, 1023, 341, 682, 178, 390, 668, 127, 128};
    int seed     = 20240611;
    int value;
    int count_before;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock idle, then running
        #1 en = 1'b0;
        #10;
        check_known("after reset");
        check({dac, code, done, cmp_clk} === '0, "outputs not zero after reset");

        clock_on = 1'b1;
        ain_code = 700;
        cycles(3);
        pulse_start();
        cycles(3);
        check(done_count == 0 && dac === '0, "start honoured while en is low");

        // en rises with the clock idle; starts at the first two edges are ignored
        @(negedge clk) clock_on = 1'b0;
        #200 en = 1'b1;
        #200 start = 1'b1;
        clock_on = 1'b1;
        @(negedge clk) start <= 1'b1;
        @(negedge clk) start <= 1'b0;
        #1;
        check(dac === '0 && cmp_clk === 1'b0, "start honoured before the synchroniser released");
        cycles(14);
        check(done_count == 0, "conversion begun before the synchroniser released");

        // single conversions
        foreach (values[i]) begin
            convert(values[i]);
            ain_code = 1023 - values[i];
            cycles(3);
        end
        repeat (8) begin
            value = $urandom(seed) % 1024;
            seed  = seed + 1;
            convert(value);
            cycles(2);
        end

        // code held through idle cycles with the input moving
        value = code;
        for (int i = 0; i < 6; i++) begin
            ain_code = i * 150;
            cycles(1);
        end
        check(code === value[9:0], "code changed without a done");

        // back-to-back conversions, start every 12 cycles
        count_before = done_count;
        ain_code     = 300;
        @(negedge clk) start <= 1'b1;
        @(negedge clk) start <= 1'b0;
        for (int i = 0; i < 5; i++) begin
            @(posedge done) #1;
            check(code === ain_code[9:0],
                  $sformatf("back-to-back code %0d for input %0d", code, ain_code));
            ain_code = 300 + 97 * (i + 1);
            if (i < 4) begin
                @(negedge clk) start <= 1'b1;
                @(negedge clk) start <= 1'b0;
            end
        end
        cycles(15);
        check(done_count - count_before == 5, "back-to-back conversions lost a done");

        // start while busy, at the fifth edge and at the done edge
        count_before = done_count;
        ain_code     = 455;
        pulse_start();
        cycles(3);
        pulse_start();
        cycles(5);
        start <= 1'b1;
        @(posedge done) @(negedge clk) start <= 1'b0;
        cycles(16);
        check(done_count - count_before == 1, "start while busy began a conversion");
        check(code === 10'd455, "start while busy disturbed the conversion");

        // start held high converts every 12 cycles
        count_before = done_count;
        ain_code     = 801;
        @(negedge clk) start <= 1'b1;
        cycles(35);
        @(negedge clk) start <= 1'b0;
        cycles(14);
        check(done_count - count_before == 3, "start held high did not convert every 12 cycles");

        // en falls during a conversion
        count_before = done_count;
        ain_code     = 610;
        pulse_start();
        cycles(4);
        #20 en = 1'b0;
        #1;
        check({dac, code, done, cmp_clk} === '0, "outputs not cleared when en fell");
        cycles(3);
        #20 en = 1'b1;
        pulse_start();
        cycles(14);
        check(done_count == count_before, "conversion ran through en low or the synchroniser");
        convert(610);

        // en falls at the done edge
        ain_code = 250;
        pulse_start();
        repeat (11) @(posedge clk);
        #30;
        check(done === 1'b1, "done not high at the edge after the last decision");
        en = 1'b0;
        #1;
        check({dac, code, done, cmp_clk} === '0, "outputs not cleared when en fell after done");
        cycles(2);
        en = 1'b1;
        cycles(3);
        convert(250);

        cycles(4);
        if (failed != 0)
            $fatal(1, "%0d checks failed", failed);
        $finish;
    end

    final begin
        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
