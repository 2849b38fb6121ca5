// ------------------------------------------------------------------------------
// stage_code_tb.sv    stage_code against the behavioural model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code_tb;

    localparam int  RAMP    = 321;
    localparam int  RANDOM  = 1000;
    localparam int  FLUSH   = 16;
    localparam int  PERIODS = 2 + RAMP + RANDOM + FLUSH;
    localparam real SPAN    = 0.8;

    logic       phi1  = 1'b0;
    logic       phi2  = 1'b0;
    logic       rst_n = 1'b0;
    real        vin   = 0.0;
    real        vres;
    logic       dp;
    logic       dn;
    logic [1:0] code;
    logic       impossible;

    int decision [PERIODS];
    int seen     [3];
    int delay;
    int first    = -1;
    int period   = 0;
    int checks   = 0;
    int failures = 0;
    int seed     = 1957;

    stage_model model (
        .phi1 (phi1),
        .phi2 (phi2),
        .vin  (vin),
        .vres (vres),
        .dp   (dp),
        .dn   (dn)
    );

    stage_code dut (
        .clk        (phi1),
        .rst_n      (rst_n),
        .dp         (dp),
        .dn         (dn),
        .code       (code),
        .impossible (impossible)
    );

    // ------------------------------------------------------------------------------
    // One period of the stage
    // ------------------------------------------------------------------------------
    // phi1 is high from 0 to 49 ns and phi2 from 50 to 99 ns. The model decides at
    // the fall of phi1, and stage_code registers that decision at the next rise.

    task automatic run_period(input real level);
        logic [1:0] expected_code;
        logic       expected_flag;
        int         source;

        phi1 = 1'b1;
        if (rst_n && first < 0)
            first = period - 1;
        #1 vin = level;
        #48 phi1 = 1'b0;
        #1 phi2 = 1'b1;

        // decision
        if (dp === 1'b1 && dn === 1'b0)
            decision[period] = 1;
        else if (dp === 1'b0 && dn === 1'b1)
            decision[period] = -1;
        else if (dp === 1'b0 && dn === 1'b0)
            decision[period] = 0;
        else begin
            $display("period %0d: the model gives dp = %b, dn = %b at vin = %.4f V", period, dp, dn, level);
            decision[period] = 0;
            failures++;
        end
        seen[decision[period] + 1]++;

        // registered code, DELAY periods after the register
        #49 phi2 = 1'b0;
        source = period - 1 - delay;
        expected_code = (first >= 0 && source >= first) ? 2'(decision[source]) : 2'b00;
        expected_flag = 1'b0;
        if (code !== expected_code || impossible !== expected_flag) begin
            if (failures < 20)
                $display("period %0d: code %b, flag %b, expected %b, 0 (D = %0d of period %0d)",
                         period, code, impossible, expected_code,
                         source >= 0 ? decision[source] : 0, source);
            failures++;
        end
        checks++;
        #1 period++;
    endtask

    // ------------------------------------------------------------------------------
    // Ramp, random levels and flush
    // ------------------------------------------------------------------------------

    initial begin
        delay = dut.DELAY;
        #150 rst_n = 1'b1;
    end

    initial begin
        run_period(0.0);
        run_period(0.0);

        for (int i = 0; i < RAMP; i++)
            run_period(-SPAN + 2.0 * SPAN * i / (RAMP - 1));

        for (int i = 0; i < RANDOM; i++)
            run_period(SPAN * ($random(seed) % 100001) / 100000.0);

        for (int i = 0; i < FLUSH; i++)
            run_period(0.0);

        // every code must occur
        for (int d = -1; d <= 1; d++) begin
            if (seen[d + 1] == 0) begin
                $display("D = %0d never occurred", d);
                failures++;
            end
        end

        $display("stage_code_tb: DELAY %0d, %0d periods checked, D = -1, 0, +1 seen %0d, %0d, %0d times",
                 delay, checks, seen[0], seen[1], seen[2]);
        $display("RESULT failures=%0d", failures);
        $finish;
    end

endmodule
