// ---------------------------------------------------------------------------
// logic_reset_tb.sv    SAR logic outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF  = 62.5;
    localparam int  CASES = 4;

    // clock idle low, idle high, running, running; start and cmp at 0, 1, 0, 1
    localparam logic [CASES-1:0] RUNNING     = 4'b1100;
    localparam logic [CASES-1:0] IDLE_LEVEL  = 4'b0010;
    localparam logic [CASES-1:0] INPUT_LEVEL = 4'b1010;

    logic                clock   = 1'b0;
    logic [CASES-1:0]    running = RUNNING;
    logic                en;
    logic [CASES-1:0]    start   = INPUT_LEVEL;
    logic [CASES-1:0]    cmp     = INPUT_LEVEL;
    wire  [CASES-1:0]    clk;
    wire  [CASES-1:0]    cmp_clk;
    wire  [10*CASES-1:0] dac;
    wire  [10*CASES-1:0] code;
    wire  [CASES-1:0]    done;

    int samples  = 0;
    int unknowns = 0;

    generate
        for (genvar i = 0; i < CASES; i++) begin : reset_case
            assign clk[i] = running[i] ? clock : IDLE_LEVEL[i];

            sar_logic dut (
                .clk     (clk[i]),
                .start   (start[i]),
                .en      (en),
                .cmp     (cmp[i]),
                .cmp_clk (cmp_clk[i]),
                .dac     (dac[10*i +: 10]),
                .code    (code[10*i +: 10]),
                .done    (done[i])
            );
        end
    endgenerate

    always #(HALF) clock = ~clock;

    // -----------------------------------------------------------------------
    // Unknown count
    // -----------------------------------------------------------------------

    // $isunknown of a concatenation reports X on known operands in Icarus 13,
    // so each output bit is tested on its own.
    task automatic count(input logic value);
        samples++;
        if (value !== 1'b0 && value !== 1'b1)
            unknowns++;
    endtask

    task automatic sample_outputs();
        for (int i = 0; i < CASES; i++) begin
            count(cmp_clk[i]);
            count(done[i]);
            for (int b = 0; b < 10; b++) begin
                count(dac[10*i + b]);
                count(code[10*i + b]);
            end
        end
    endtask

    // Sample 5 ns after each edge of the running clock, clear of its edges.
    task automatic sample_edges(input int count_of_edges);
        repeat (count_of_edges) begin
            @(clock);
            #5 sample_outputs();
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        // en low from power-up, inputs then swapped
        #1 en = 1'b0;
        #1 sample_outputs();
        sample_edges(16);
        @(negedge clock) start = ~INPUT_LEVEL;
        cmp = ~INPUT_LEVEL;
        sample_edges(16);

        // released, every clock running, two conversions
        @(negedge clock) start = '0;
        cmp = INPUT_LEVEL;
        #20 en = 1'b1;
        running = '1;
        sample_edges(6);
        @(negedge clock) start = '1;
        @(negedge clock) start = '0;
        sample_edges(26);
        @(negedge clock) start = '1;
        @(negedge clock) start = '0;
        cmp = ~INPUT_LEVEL;
        sample_edges(10);

        // en low again mid-conversion, clocks idle and running
        @(negedge clock) running = RUNNING;
        #20 en = 1'b0;
        #1 sample_outputs();
        sample_edges(16);
        @(negedge clock) start = INPUT_LEVEL;
        cmp = INPUT_LEVEL;
        sample_edges(16);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $finish;
    end

endmodule
