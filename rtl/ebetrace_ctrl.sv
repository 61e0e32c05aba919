`timescale 1ns/1ps

module ebetrace_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] nsel,
    output logic       en,
    output logic       rst,
    output logic [2:0] sel,
    output logic       sample,
    output logic       men,
    output logic       busy,
    output logic       done,
    output logic       err
);
    localparam logic [2:0] S_IDLE = 3'd0, S_RESET = 3'd1, S_XFER = 3'd2, S_ENTRY = 3'd3,
                           S_READ = 3'd4;

    logic [2:0] state;
    logic [4:0] count;
    logic [4:0] nxfer;
    logic       track;
    logic       held;

    // transfers per nsel code, 0 for the refused code
    function automatic logic [4:0] transfers(input logic [1:0] code);
        case (code)
            2'b00:   transfers = 5'd4;
            2'b01:   transfers = 5'd8;
            2'b10:   transfers = 5'd16;
            default: transfers = 5'd0;
        endcase
    endfunction

    // frame sequence, every output on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE;
            count <= 5'd0;
            nxfer <= 5'd0;
            en    <= 1'b0;
            rst   <= 1'b1;
            sel   <= 3'd0;
            men   <= 1'b0;
            track <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b0;
            err   <= 1'b0;
        end else begin
            case (state)
                // rst stays high while idle, so every cell sits at VSTART and
                // its OTA is biased before a frame starts, also after power-up
                S_IDLE: begin
                    if (start) begin
                        if (transfers(nsel) == 5'd0) begin
                            err  <= 1'b1;
                            done <= 1'b0;
                        end else begin
                            err   <= 1'b0;
                            done  <= 1'b0;
                            busy  <= 1'b1;
                            nxfer <= transfers(nsel);
                            rst   <= 1'b1;
                            count <= 5'd1;
                            state <= S_RESET;
                        end
                    end
                end
                // en rises one cycle before rst falls: in that last reset
                // cycle the clock generator runs a PH2 and opens SR inside it,
                // so transfer 1 starts on the same PH1 edge as every other
                S_RESET: begin
                    if (count == 5'd0) begin
                        rst   <= 1'b0;
                        count <= nxfer - 5'd1;
                        state <= S_XFER;
                    end else begin
                        en    <= 1'b1;
                        count <= count - 5'd1;
                    end
                end
                S_XFER: begin
                    if (count == 5'd0) begin
                        en    <= 1'b0;
                        state <= S_ENTRY;
                    end else begin
                        count <= count - 5'd1;
                    end
                end
                // one idle hold cycle, so the hold's first PH1 has settled by slot 0
                S_ENTRY: begin
                    sel   <= 3'd0;
                    men   <= 1'b1;
                    track <= ~track;
                    count <= 5'd7;
                    state <= S_READ;
                end
                default: begin
                    if (count == 5'd0) begin
                        rst   <= 1'b1;
                        sel   <= 3'd0;
                        men   <= 1'b0;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= S_IDLE;
                    end else begin
                        sel   <= sel + 3'd1;
                        track <= ~track;
                        count <= count - 5'd1;
                    end
                end
            endcase
        end
    end

    // hold instant on the falling edge inside the slot
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) held <= 1'b0;
        else        held <= track;
    end

    // sample is high over the first half of each slot
    // track and held change on opposite edges, so the XOR cannot glitch
    assign sample = track ^ held;
endmodule
