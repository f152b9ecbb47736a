// ---------------------------------------------------------------------------
// sar_logic.sv    10-bit successive approximation control
// ---------------------------------------------------------------------------

module sar_logic (
    input  logic       clk,
    input  logic       start,
    input  logic       en,
    input  logic       cmp,
    output logic       cmp_clk,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done
);

    logic [1:0] enable_sync;
    logic       reset_n;
    logic       busy;
    logic       evaluate;
    logic [9:0] trial;
    logic [9:0] decided;

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_n = enable_sync[1];

    // -----------------------------------------------------------------------
    // Comparator clock
    // -----------------------------------------------------------------------

    // Evaluate while clk is low, so that the latch holds its decision at the
    // rising edge that samples it. No evaluation in the cycle that loads the
    // MSB trial: with the ladder still at code 0 the coupled gate would be
    // pushed above the supply, and that decision is never used.
    assign cmp_clk = ~clk & evaluate;

    // -----------------------------------------------------------------------
    // Successive approximation
    // -----------------------------------------------------------------------

    // trial is one-hot on the bit under test; all zero while busy marks the
    // cycle that loads the MSB.
    assign decided = dac & ~(trial & {10{~cmp}});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy     <= 1'b0;
            evaluate <= 1'b0;
            trial    <= '0;
            dac      <= '0;
            code     <= '0;
            done     <= 1'b0;
        end else begin
            done <= 1'b0;

            if (!busy) begin
                busy <= start;
            end else if (trial == '0) begin
                evaluate <= 1'b1;
                trial    <= 10'b10_0000_0000;
                dac      <= 10'b10_0000_0000;
            end else if (trial[0]) begin
                busy     <= 1'b0;
                evaluate <= 1'b0;
                trial    <= '0;
                dac      <= '0;
                code     <= decided;
                done     <= 1'b1;
            end else begin
                trial <= trial >> 1;
                dac   <= decided | (trial >> 1);
            end
        end
    end

endmodule
