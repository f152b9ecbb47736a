// ---------------------------------------------------------------------------
// model_tb.sv    model conversions over die temperature
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam real HALF        = 62.5;
    localparam int  CYCLE_LIMIT = 20;

    logic       clk   = 1'b0;
    logic       start = 1'b0;
    logic       en    = 1'b0;
    real        temp_c;
    real        vdd;
    logic [9:0] code;
    logic       done;

    // The run folder holds the fitted parameters and the conditions file.
    tabard_therm_model model (
        .clk    (clk),
        .start  (start),
        .en     (en),
        .temp_c (temp_c),
        .vdd    (vdd),
        .code   (code),
        .done   (done)
    );

`include "model_parameters.svh"

    always #(HALF) clk = ~clk;

    // -----------------------------------------------------------------------
    // Conversions
    // -----------------------------------------------------------------------

    int  conditions;
    int  cycles;
    real temperature;

    initial begin
        conditions = $fopen("model_conditions.txt", "r");
        if (conditions == 0)
            $fatal(1, "model_conditions.txt is missing");
        if ($fscanf(conditions, "vdd %f\n", vdd) != 1)
            $fatal(1, "model_conditions.txt gives no vdd");
        temp_c = 27.0;

        #100 en = 1'b1;
        repeat (4) @(negedge clk);

        while ($fscanf(conditions, "temperature %f\n", temperature) == 1) begin
            temp_c = temperature;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            cycles = 0;
            while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
                @(posedge clk) #5;
                cycles++;
            end
            if (done !== 1'b1)
                $fatal(1, "no done at %0.1f C", temperature);
            $display("model %0.3f %0d %0.9f", temperature, code, model.analog.ain / vdd);
            repeat (2) @(negedge clk);
        end
        $finish;
    end

endmodule
