// ------------------------------------------------------------------------------
// stage_code_pd_tb.sv    Power-down and wake-up flag of stage_code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code_pd_tb;

    parameter int DELAY = 4;
    parameter int WAKE  = 20;

    localparam int EDGES = 1024;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       dp    = 1'b0;
    logic       dn    = 1'b0;
    logic       pd    = 1'b1;
    logic [1:0] code;
    logic       impossible;
    logic       invalid;

    logic [1:0] pair_at [EDGES];
    logic       pd_at   [EDGES];
    int         edges    = 0;
    int         seed     = 3131;
    int         checks   = 0;
    int         flagged  = 0;
    int         failures = 0;

    int         expected_runs [$];
    int         seen_runs     [$];
    int         run           = 0;
    string      lengths       = "";

    stage_code #(.DELAY(DELAY), .WAKE(WAKE)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .dp         (dp),
        .dn         (dn),
        .pd         (pd),
        .code       (code),
        .impossible (impossible),
        .invalid    (invalid)
    );

    always #50 clk = ~clk;

    // ------------------------------------------------------------------------------
    // Record of every edge after reset
    // ------------------------------------------------------------------------------

    always @(posedge clk) begin
        if (rst_n) begin
            if (edges >= EDGES)
                $fatal(1, "stage_code_pd_tb: more than %0d edges", EDGES);
            pair_at[edges] = {dp, dn};
            pd_at[edges]   = pd;
            edges++;
        end
    end

    // ------------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------------
    // After edge m the outputs hold the pair of edge m - 1 - DELAY. It is flagged
    // when pd was high at that edge or at one of the WAKE edges before it.

    function automatic logic [3:0] reference(input int source);
        logic [1:0] pair;
        logic [1:0] value;
        logic       down = 1'b0;

        if (source < 0)
            return 4'b0000;
        pair  = pair_at[source];
        value = pair == 2'b10 ? 2'b01 : pair == 2'b01 ? 2'b11 : 2'b00;
        for (int j = source - WAKE; j <= source; j++)
            if (j >= 0 && pd_at[j])
                down = 1'b1;
        return {down, pair == 2'b11, value};
    endfunction

    // Sampled 1 ns before each rising edge.
    always @(negedge clk) begin
        logic [3:0] expected;

        #49;
        if (rst_n) begin
            expected = reference(edges - 1 - DELAY);
            checks++;
            if ({invalid, impossible, code} !== expected) begin
                if (failures < 20)
                    $display("%.1f ns, edge %0d: invalid %b, impossible %b, code %b, expected %b",
                             $realtime, edges - 1, invalid, impossible, code, expected);
                failures++;
            end

            // flagged runs
            if (invalid === 1'b1) begin
                flagged++;
                run++;
            end else if (run > 0) begin
                seen_runs.push_back(run);
                run = 0;
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Power-down plan
    // ------------------------------------------------------------------------------
    // Each step holds pd for a number of edges. The first step is high from
    // before reset, and the gaps of WAKE and WAKE + 1 edges either join two runs
    // of flagged codes or leave exactly one valid code between them.

    localparam int STEPS = 16;

    logic level   [STEPS] = '{1, 0, 1, 0, 1, 0, 1,    0, 1,  0, 1, 0,    1, 0,        1, 0};
    int   periods [STEPS] = '{3, 40, 1, 40, 2, 40, WAKE, 40, 45, 5, 1, WAKE, 1, WAKE + 1, 1,
                              WAKE + DELAY + 10};

    // Runs of flagged edges, each high step stretched by WAKE and merged with
    // the next when they touch.
    task automatic plan_runs();
        int start = 0;
        int open_start = -1;
        int open_stop = -1;

        for (int i = 0; i < STEPS; i++) begin
            if (level[i] && periods[i] > 0) begin
                if (open_start >= 0 && start <= open_stop + 1) begin
                    open_stop = start + periods[i] - 1 + WAKE;
                end else begin
                    if (open_start >= 0)
                        expected_runs.push_back(open_stop - open_start + 1);
                    open_start = start;
                    open_stop  = start + periods[i] - 1 + WAKE;
                end
            end
            start += periods[i];
        end
        if (open_start >= 0)
            expected_runs.push_back(open_stop - open_start + 1);
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    // pd and the pairs change 25 ns after each rising edge, the impossible pair
    // among them. Reset is released between two edges with pd already high.

    initial begin
        plan_runs();

        #130 rst_n = 1'b1;
        for (int i = 0; i < STEPS; i++) begin
            pd = level[i];
            repeat (periods[i]) begin
                {dp, dn} = 2'($random(seed));
                @(posedge clk);
                #25;
            end
        end

        // runs against the plan
        if (seen_runs.size() != expected_runs.size()) begin
            $display("%0d runs of flagged codes, expected %0d", seen_runs.size(), expected_runs.size());
            failures++;
        end else begin
            foreach (seen_runs[i]) begin
                if (seen_runs[i] != expected_runs[i]) begin
                    $display("run %0d: %0d flagged codes, expected %0d", i, seen_runs[i], expected_runs[i]);
                    failures++;
                end
            end
        end

        foreach (seen_runs[i])
            lengths = {lengths, i == 0 ? "" : " ", $sformatf("%0d", seen_runs[i])};
        $display("stage_code_pd_tb: DELAY %0d, WAKE %0d, %0d samples checked, %0d flagged in runs of %s",
                 DELAY, WAKE, checks, flagged, lengths);
        $display("RESULT failures=%0d", failures);
        $finish;
    end

endmodule
