// ------------------------------------------------------------------------------
// stage_code.sv    Registered and aligned stage code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module stage_code #(
    // The pipeline is this stage, seven more 1.5-bit stages and a 2-bit flash.
    // Each stage decides half a period after the one before, so the flash
    // decides four periods after this stage and four periods align the codes
    // for digital correction.
    parameter int DELAY = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    output logic [1:0] code,
    output logic       impossible
);

    logic             dp_q;
    logic             dn_q;
    logic [1:0]       code_next;
    logic             impossible_next;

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

    // two's-complement code, zero for the impossible pair
    always_comb begin
        impossible_next = dp_q & dn_q;
        case ({dp_q, dn_q})
            2'b10:   code_next = 2'b01;
            2'b01:   code_next = 2'b11;
            default: code_next = 2'b00;
        endcase
    end

    // alignment delay
    generate
        if (DELAY == 0) begin : undelayed
            assign {impossible, code} = {impossible_next, code_next};
        end else begin : delayed
            logic [3*DELAY-1:0] line;

            // The concatenation is three bits wider than the line, so the
            // oldest entry drops off the top.
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    line <= '0;
                else
                    line <= {line, impossible_next, code_next};
            end

            assign {impossible, code} = line[3*DELAY-1 -: 3];
        end
    endgenerate

endmodule
