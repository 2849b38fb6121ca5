// ------------------------------------------------------------------------------
// stage_code_tb.sv    stage_code against the behavioural model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code_tb;

    localparam int  RAMP    = 321;
    localparam int  RANDOM  = 1000;
    localparam int  PULSES  = 5;
    localparam int  LONGEST = 45;
    localparam int  AWAKE   = 30;
    localparam int  FLUSH   = 16;
    localparam int  PERIODS = 2 + RAMP + RANDOM + PULSES * (LONGEST + AWAKE) + FLUSH;
    localparam real SPAN    = 0.8;
    localparam real RESUME  = 0.5;

    logic       phi1  = 1'b0;
    logic       phi2  = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b0;
    real        vin   = 0.0;
    real        vres;
    logic       dp;
    logic       dn;
    logic [1:0] code;
    logic       impossible;
    logic       invalid;

    int decision [PERIODS];
    bit power    [PERIODS];
    int length   [PULSES] = '{1, 2, 20, LONGEST, 3};
    int seen     [3];
    int delay;
    int wake;
    int flagged  = 0;
    int first    = -1;
    int period   = 0;
    int checks   = 0;
    int failures = 0;
    int seed     = 1957;

    stage_model model (
        .phi1 (phi1),
        .phi2 (phi2),
        .pd   (pd),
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
        .pd         (pd),
        .code       (code),
        .impossible (impossible),
        .invalid    (invalid)
    );

    // ------------------------------------------------------------------------------
    // One period of the stage
    // ------------------------------------------------------------------------------
    // phi1 is high from 0 to 49 ns and phi2 from 50 to 99 ns. The model decides at
    // the fall of phi1, and stage_code registers that decision at the next rise,
    // together with pd, which changes 1 ns after the rise before it.

    task automatic run_period(input real level, input bit down = 1'b0);
        logic [1:0] expected_code;
        logic       expected_flag;
        int         source;

        phi1 = 1'b1;
        if (rst_n && first < 0)
            first = period - 1;
        #1 vin = level;
        pd = down;
        power[period] = down;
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
        if (down && decision[period] != 0) begin
            $display("period %0d: the model gives D = %0d in power-down", period, decision[period]);
            failures++;
        end

        // registered code, DELAY periods after the register
        #49 phi2 = 1'b0;
        source = period - 1 - delay;
        expected_code = (first >= 0 && source >= first) ? 2'(decision[source]) : 2'b00;
        expected_flag = 1'b0;
        for (int j = source - wake; j <= source; j++)
            if (first >= 0 && source >= first && j >= first && power[j])
                expected_flag = 1'b1;
        if (code !== expected_code || impossible !== 1'b0 || invalid !== expected_flag) begin
            if (failures < 20)
                $display("period %0d: code %b, flags %b %b, expected %b, 0 %b (D = %0d of period %0d)",
                         period, code, impossible, invalid, expected_code, expected_flag,
                         source >= 0 ? decision[source] : 0, source);
            failures++;
        end
        flagged += invalid === 1'b1;
        checks++;

        // The model holds a zero residue in power-down.
        #1 if (down && vres != 0.0) begin
            $display("period %0d: residue %.6f V in power-down", period, vres);
            failures++;
        end
        period++;
    endtask

    // ------------------------------------------------------------------------------
    // Ramp, random levels and flush
    // ------------------------------------------------------------------------------

    initial begin
        delay = dut.DELAY;
        wake  = dut.WAKE;
        #150 rst_n = 1'b1;
    end

    initial begin
        run_period(0.0);
        run_period(0.0);

        for (int i = 0; i < RAMP; i++)
            run_period(-SPAN + 2.0 * SPAN * i / (RAMP - 1));

        for (int i = 0; i < RANDOM; i++)
            run_period(SPAN * ($random(seed) % 100001) / 100000.0);

        // Power-down pulses at random levels. The model must take its own
        // decision and residue again in the first period after each.
        for (int n = 0; n < PULSES; n++) begin
            for (int i = 0; i < length[n]; i++)
                run_period(SPAN * ($random(seed) % 100001) / 100000.0, 1'b1);
            run_period(RESUME);
            if (decision[period - 1] != 1 || vres < 2.0 * RESUME - SPAN - 0.01) begin
                $display("period %0d: the model did not resume (D = %0d, residue %.4f V)",
                         period - 1, decision[period - 1], vres);
                failures++;
            end
            for (int i = 1; i < AWAKE; i++)
                run_period(SPAN * ($random(seed) % 100001) / 100000.0);
        end

        for (int i = 0; i < FLUSH; i++)
            run_period(0.0);

        // every code must occur
        for (int d = -1; d <= 1; d++) begin
            if (seen[d + 1] == 0) begin
                $display("D = %0d never occurred", d);
                failures++;
            end
        end

        $display("stage_code_tb: DELAY %0d, WAKE %0d, %0d periods checked, %0d flagged, D = -1, 0, +1 seen %0d, %0d, %0d times",
                 delay, wake, checks, flagged, seen[0], seen[1], seen[2]);
        $display("RESULT failures=%0d", failures);
        $finish;
    end

endmodule
