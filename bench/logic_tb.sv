// ---------------------------------------------------------------------------
// logic_tb.sv    SAR logic against the channel model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF       = 62.5;
    localparam real SETTLE     = 5.0;
    localparam int  EDGE_LIMIT = 3600;

    logic       clk      = 1'b0;
    logic       start    = 1'b0;
    logic       en;
    real        temp_c   = 27.0;
    real        vdd      = 1.8;
    logic       cmp;
    logic       cmp_clk;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;
    logic [9:0] reference_code;
    logic       reference_done;

    logic       clock_on      = 1'b0;
    int         passed        = 0;
    int         failed        = 0;
    int         edges         = 0;
    int         done_count    = 0;
    int         cmp_clk_count = 0;
    int         done_edge     = 0;
    int         done_spacing  = 0;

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

    tabard_therm_analog analog (
        .temp_c  (temp_c),
        .vdd     (vdd),
        .en      (en),
        .dac     (dac),
        .cmp_clk (cmp_clk),
        .cmp     (cmp)
    );

    tabard_therm_model reference (
        .clk    (clk),
        .start  (start),
        .en     (en),
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (reference_code),
        .done   (reference_done)
    );

    // -----------------------------------------------------------------------
    // Clock and counters
    // -----------------------------------------------------------------------

    always begin
        #(HALF);
        if (clock_on)
            clk = ~clk;
    end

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
    // so each bit is tested on its own.
    function automatic bit known_bit(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic bit known();
        bit result;
        result = known_bit(cmp_clk) && known_bit(done);
        for (int i = 0; i < 10; i++)
            result = result && known_bit(dac[i]) && known_bit(code[i]);
        return result;
    endfunction

    task automatic finish_run();
        $display("failures = %0d", failed);
        $display("passed = %0d", passed);
        $finish;
    endtask

    // -----------------------------------------------------------------------
    // Sequence of the specification
    // -----------------------------------------------------------------------

    int         expect_sync = 0;
    bit         expect_busy = 0;
    int         expect_step = 0;
    bit         expect_done = 0;
    int         decided_bit = -1;
    logic       decision;
    logic [9:0] last_dac    = '0;
    logic [9:0] held_code   = '0;

    task automatic expect_reset();
        expect_sync = 0;
        expect_busy = 0;
        expect_step = 0;
        expect_done = 0;
        decided_bit = -1;
        held_code   = '0;
    endtask

    // Edge 1 of a conversion loads the MSB trial; edges 2 to 11 each decide
    // bit 11 - step, and edge 11 raises done.
    task automatic expect_edge();
        expect_done = 0;
        decided_bit = -1;
        if (expect_sync < 2) begin
            expect_sync++;
        end else if (!expect_busy) begin
            expect_busy = (start === 1'b1);
            expect_step = 0;
        end else begin
            expect_step++;
            if (expect_step >= 2)
                decided_bit = 11 - expect_step;
            if (expect_step == 11) begin
                expect_busy = 0;
                expect_step = 0;
                expect_done = 1;
            end
        end
    endtask

    task automatic compare(input string where);
        logic [9:0] trial;
        logic [9:0] below;
        logic [9:0] result;

        check(known(), $sformatf("unknown output %s", where));

        // channel model
        check(code === reference_code,
              $sformatf("code %0d, model %0d %s", code, reference_code, where));
        check(done === reference_done,
              $sformatf("done %b, model %b %s", done, reference_done, where));
        check(dac === reference.analog.dac,
              $sformatf("dac %0d, model %0d %s", dac, reference.analog.dac, where));
        check(cmp_clk === reference.cmp_clk,
              $sformatf("cmp_clk %b, model %b %s", cmp_clk, reference.cmp_clk, where));

        // timing
        check(done === expect_done,
              $sformatf("done %b, expected %b %s", done, expect_done, where));
        check(cmp_clk === (~clk & expect_busy & (expect_step > 0)),
              $sformatf("cmp_clk %b with clk %b, busy %b and step %0d %s", cmp_clk, clk,
                        expect_busy, expect_step, where));
        if (expect_busy && expect_step > 0) begin
            trial = 10'd1 << (10 - expect_step);
            below = (10'd1 << (11 - expect_step)) - 10'd1;
            check((dac & below) === trial,
                  $sformatf("dac %b at step %0d, trial bit %0d %s", dac, expect_step,
                            10 - expect_step, where));
        end else begin
            check(dac === '0, $sformatf("dac %0d while idle %s", dac, where));
        end

        // decision of the comparator
        if (decided_bit >= 0) begin
            result = expect_done ? code : dac;
            check(result[decided_bit] === decision,
                  $sformatf("bit %0d is %b, comparator said %b %s", decided_bit,
                            result[decided_bit], decision, where));
            check((result >> (decided_bit + 1)) === (last_dac >> (decided_bit + 1)),
                  $sformatf("bits above %0d changed from %b to %b %s", decided_bit, last_dac,
                            result, where));
        end

        // code held until the next done
        if (done === 1'b1)
            held_code = code;
        else
            check(code === held_code,
                  $sformatf("code %0d changed from %0d without a done %s", code, held_code,
                            where));

        last_dac = dac;
    endtask

    // -----------------------------------------------------------------------
    // Checks at every edge
    // -----------------------------------------------------------------------

    always @(posedge clk) begin
        edges++;
        decision = cmp;
        if (en === 1'b1)
            expect_edge();

        #(SETTLE) compare("after a rising edge");
        decided_bit = -1;
        if (done === 1'b1) begin
            done_spacing = edges - done_edge;
            done_edge    = edges;
        end

        if (edges > EDGE_LIMIT) begin
            check(0, "edge limit reached");
            finish_run();
        end
    end

    always @(negedge clk)
        #(SETTLE) compare("after a falling edge");

    always @(negedge en) begin
        expect_reset();
        #1 compare("after en fell");
    end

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

    // Launch start and return at once, before the edge that samples it.
    task automatic launch_start();
        @(negedge clk);
        start <= 1'b1;
        start <= #(2 * HALF) 1'b0;
    endtask

    task automatic wait_done();
        @(posedge done);
        #(2 * SETTLE);
    endtask

    task automatic convert(input real temperature, input real supply, output int result);
        int first_edge;
        int first_pulses;
        int first_done;

        temp_c = temperature;
        vdd    = supply;
        @(negedge clk) start <= 1'b1;
        @(posedge clk) #0.5;
        first_edge   = edges;
        first_pulses = cmp_clk_count;
        first_done   = done_count;
        @(negedge clk) start <= 1'b0;

        while (done !== 1'b1 && edges < first_edge + 20)
            @(posedge clk) #(2 * SETTLE);
        check(edges - first_edge == 11,
              $sformatf("done %0d edges after start was sampled, expected 11", edges - first_edge));
        check(code === reference_code,
              $sformatf("code %0d, model %0d at %0.1f C and %0.2f V", code, reference_code,
                        temperature, supply));
        check(cmp_clk_count - first_pulses == 10,
              $sformatf("%0d cmp_clk pulses in a conversion, expected 10",
                        cmp_clk_count - first_pulses));
        result = code;

        @(posedge clk) #(2 * SETTLE);
        check(done === 1'b0, "done high for more than one cycle");
        check(done_count - first_done == 1, "not exactly one done in a conversion");
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    real supplies[] = '{1.7, 1.9};
    real carries[]  = '{-127.4, -127.1, 27.0, 27.35, 27.7, 224.25};
    int  seed       = 20240611;
    int  value;
    int  previous;
    int  count_before;
    real temperature;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock idle, then running
        #1 en = 1'b0;
        #10;
        check(known(), "unknown output after reset");
        check({dac, code, done, cmp_clk} === '0, "outputs not zero after reset");

        clock_on = 1'b1;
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

        // temperature range at 1.8 V, the input moved between conversions
        previous = -1;
        for (int t = -40; t <= 125; t += 5) begin
            convert(real'(t), 1.8, value);
            check(value > previous, $sformatf("code %0d at %0d C not above %0d", value, t, previous));
            previous = value;
            temp_c   = real'(85 - t);
            cycles(3);
        end

        // temperature range at the supply ends
        foreach (supplies[i]) begin
            previous = -1;
            for (int t = -40; t <= 125; t += 15) begin
                convert(real'(t), supplies[i], value);
                check(value > previous,
                      $sformatf("code %0d at %0d C and %0.2f V not above %0d", value, t,
                                supplies[i], previous));
                previous = value;
                cycles(2);
            end
        end

        // random temperatures, fixed seed
        repeat (8) begin
            temperature = -40.0 + real'($urandom(seed) % 16501) / 100.0;
            seed        = seed + 1;
            convert(temperature, 1.8, value);
            cycles(2);
        end

        // Drive the input past both ends of the range, so that every decision
        // goes low and then high.
        convert(-200.0, 1.8, value);
        check(value == 0, $sformatf("code %0d below the range, expected 0", value));
        cycles(2);
        convert(300.0, 1.8, value);
        check(value == 1023, $sformatf("code %0d above the range, expected 1023", value));
        cycles(2);

        // near the carries, at about codes 1, 2, 511, 512, 513 and 1022
        foreach (carries[i]) begin
            convert(carries[i], 1.8, value);
            cycles(2);
        end

        // code held through idle cycles with the input moving
        value = code;
        for (int i = 0; i < 6; i++) begin
            temp_c = -40.0 + 30.0 * i;
            cycles(1);
        end
        check(code === value[9:0], "code changed without a done");

        // back-to-back conversions, start launched during done
        count_before = done_count;
        temp_c       = -40.0;
        pulse_start();
        for (int i = 0; i < 5; i++) begin
            wait_done();
            check(code === reference_code,
                  $sformatf("back-to-back code %0d, model %0d", code, reference_code));
            if (i > 0)
                check(done_spacing == 12,
                      $sformatf("back-to-back dones %0d cycles apart, expected 12", done_spacing));
            temp_c = -40.0 + 40.0 * (i + 1);
            if (i < 4)
                pulse_start();
        end
        cycles(15);
        check(done_count - count_before == 5, "back-to-back conversions lost a done");

        // start while busy, at the fifth edge and at the done edge
        count_before = done_count;
        temp_c       = 60.0;
        pulse_start();
        cycles(3);
        pulse_start();
        cycles(5);
        start <= 1'b1;
        @(posedge done) @(negedge clk) start <= 1'b0;
        cycles(16);
        check(done_count - count_before == 1, "start while busy began a conversion");

        // start high at the done edge and through the done cycle converts once more
        count_before = done_count;
        temp_c       = 100.0;
        pulse_start();
        cycles(9);
        start <= 1'b1;
        cycles(3);
        start <= 1'b0;
        cycles(16);
        check(done_count - count_before == 2,
              $sformatf("%0d dones with start held across done, expected 2",
                        done_count - count_before));
        check(done_spacing == 12,
              $sformatf("conversion after done %0d cycles on, expected 12", done_spacing));

        // start held high converts every 12 cycles
        count_before = done_count;
        temp_c       = 5.0;
        @(negedge clk) start <= 1'b1;
        cycles(35);
        check(done_spacing == 12,
              $sformatf("start held high converts every %0d cycles, expected 12", done_spacing));
        @(negedge clk) start <= 1'b0;
        cycles(14);
        check(done_count - count_before == 3, "start held high did not convert every 12 cycles");

        // en falls after each edge of a conversion, in both clock phases
        for (int stop = 0; stop <= 11; stop++) begin
            for (int phase = 0; phase < 2; phase++) begin
                count_before = done_count;
                temperature  = -40.0 + 15.0 * stop;
                temp_c       = temperature;
                launch_start();
                @(posedge clk);
                repeat (stop) @(posedge clk);
                if (phase == 1)
                    @(negedge clk);
                #30;
                if (stop == 11)
                    check(done === 1'b1, "done not high at the edge after the last decision");
                en = 1'b0;
                #1;
                check({dac, code, done, cmp_clk} === '0,
                      $sformatf("outputs not cleared when en fell after edge %0d", stop));
                cycles(1);
                pulse_start();
                cycles(1);
                #20 en = 1'b1;
                pulse_start();
                cycles(14);
                check(done_count - count_before == (stop == 11),
                      $sformatf("conversion ran through en low after edge %0d", stop));
                convert(temperature, 1.8, value);
                cycles(2);
            end
        end

        cycles(4);
        finish_run();
    end

endmodule
