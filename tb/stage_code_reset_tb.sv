// ------------------------------------------------------------------------------
// stage_code_reset_tb.sv    Reset and known-state test of stage_code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code_reset_tb;

    localparam int SPAN = 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dp;
    logic       dn;
    logic       pd;
    logic [1:0] code;
    logic       impossible;
    logic       invalid;

    logic [3:0] expected [SPAN];
    int         since_pd;
    int         delay;
    int         wake;
    int         seed     = 4242;
    int         checks   = 0;
    int         failures = 0;
    bit         armed    = 1'b0;

    stage_code dut (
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
    // Reference line
    // ------------------------------------------------------------------------------
    // expected[0] is the decision register, expected[k] the code k periods later.
    // since_pd counts the edges since one saw pd high, and reset forgets it.

    function automatic logic [3:0] encoded(input logic p, input logic n, input int since);
        int d = p && !n ? 1 : n && !p ? -1 : 0;
        logic [1:0] value = 2'(d);
        return {since <= wake, p & n, value};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_pd = wake + 1;
            for (int k = 0; k < SPAN; k++)
                expected[k] <= 4'b0000;
        end else begin
            since_pd = pd ? 0 : since_pd + 1;
            expected[0] <= encoded(dp, dn, since_pd);
            for (int k = 1; k < SPAN; k++)
                expected[k] <= expected[k - 1];
        end
    end

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    wire [4 + 2 + $bits(dut.hold) + $bits(dut.delayed.line) - 1:0] state =
        {code, impossible, invalid, dut.dp_q, dut.dn_q, dut.hold, dut.delayed.line};

    task automatic fail(input string what);
        if (failures < 20)
            $display("%.1f ns: %s (code %b, flags %b %b, dp_q %b, dn_q %b, hold %0d, line %b)",
                     $realtime, what, code, impossible, invalid, dut.dp_q, dut.dn_q, dut.hold,
                     dut.delayed.line);
        failures++;
    endtask

    // Once reset has been asserted, every output and register is sampled 1 ns
    // before each clock edge and must be known and equal to the reference.
    always @(clk) begin
        #49;
        if (armed) begin
            checks++;
            if ($isunknown(state))
                fail("unknown or floating output or register");
            else if ({invalid, impossible, code} !== expected[delay])
                fail($sformatf("code differs from the reference %b", expected[delay]));
        end
    end

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    // New pairs arrive 25 ns after each rising edge, where the decoder would
    // change them, and include the impossible pair. pd is high for one edge in
    // eight, so reset often meets a running wake-up count.

    task automatic new_pairs(input int periods);
        repeat (periods) begin
            @(posedge clk);
            #25 {dp, dn} = 2'($random(seed));
            pd = ($random(seed) & 7) == 0;
        end
    endtask

    task automatic assert_reset(input real hold_ns, input string where);
        rst_n = 1'b0;
        #0.5;
        if (state !== '0)
            fail({"not cleared 0.5 ns after reset asserted ", where});
        #(hold_ns - 0.5);
        if (state !== '0)
            fail({"not held clear in reset ", where});
        rst_n = 1'b1;
    endtask

    initial begin
        delay = dut.DELAY;
        wake  = dut.WAKE;
        {dp, dn, pd} = 3'bxxx;

        // power-up reset with unknown inputs over three edges
        #10 rst_n = 1'b0;
        armed = 1'b1;
        #0.5;
        if (state !== '0)
            fail("not cleared after power-up reset");
        #290 {dp, dn, pd} = 3'b101;
        #10 rst_n = 1'b1;
        new_pairs(12);

        // mid-period reset with a full line, released before an edge
        @(posedge clk);
        #37.3 assert_reset(125.0, "37.3 ns after an edge");
        new_pairs(12);

        // short pulse between two edges
        @(posedge clk);
        #60 assert_reset(2.0, "by a 2 ns pulse");
        new_pairs(12);

        // reset released 3 ns after an edge
        @(posedge clk);
        #10 assert_reset(193.0, "over two edges");
        new_pairs(12);

        $display("stage_code_reset_tb: DELAY %0d, %0d samples checked", delay, checks);
        $display("RESULT failures=%0d", failures);
        $finish;
    end

endmodule
