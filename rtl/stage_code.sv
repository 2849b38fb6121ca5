// ------------------------------------------------------------------------------
// stage_code.sv    Registered and aligned stage code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code #(
    // The pipeline is this stage, seven more 1.5-bit stages and a 2-bit flash.
    // Each stage decides half a period after the one before, so the flash
    // decides four periods after this stage and four periods align the codes
    // for digital correction.
    parameter int DELAY = 4,

    // Every residue is back within 2 mV from the 20th period after pd falls
    // (the wake-up row). Flagging the 20 decisions after the last edge that
    // sees pd high covers that row wherever in a period pd falls.
    parameter int WAKE = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    input  logic       pd,
    output logic [1:0] code,
    output logic       impossible,
    output logic       invalid
);

    localparam int HOLD_BITS = $clog2(WAKE + 2);

    logic                 dp_q;
    logic                 dn_q;
    logic [HOLD_BITS-1:0] hold;
    logic [1:0]           code_next;
    logic                 impossible_next;
    logic                 invalid_next;

    // decision register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp_q <= 1'b0;
            dn_q <= 1'b0;
        end else begin
            dp_q <= dp;
            dn_q <= dn;
        end
    end

    // power-down and wake-up count
    // pd is sampled on the edge that registers the decision it covers. The
    // count restarts at WAKE + 1 on every edge that sees pd high, so the
    // decision of that edge and those of the next WAKE edges are flagged.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hold <= '0;
        else if (pd)
            hold <= HOLD_BITS'(WAKE + 1);
        else if (hold != '0)
            hold <= hold - 1'b1;
    end

    // two's-complement code, zero for the impossible pair
    always_comb begin
        impossible_next = dp_q & dn_q;
        invalid_next    = hold != '0;
        case ({dp_q, dn_q})
            2'b10:   code_next = 2'b01;
            2'b01:   code_next = 2'b11;
            default: code_next = 2'b00;
        endcase
    end

    // alignment delay
    generate
        if (DELAY == 0) begin : undelayed
            assign {invalid, impossible, code} = {invalid_next, impossible_next, code_next};
        end else begin : delayed
            logic [4*DELAY-1:0] line;

            // The concatenation is four bits wider than the line, so the
            // oldest entry drops off the top.
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    line <= '0;
                else
                    line <= {line, invalid_next, impossible_next, code_next};
            end

            assign {invalid, impossible, code} = line[4*DELAY-1 -: 4];
        end
    endgenerate

endmodule
