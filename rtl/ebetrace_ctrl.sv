// Ebetrace integration-count controller.
//
// Sequences one read-out frame of the row (architecture, §2 Operation):
//   reset     2 cycles   rst = 1 (Y <- VSTART, PH1 on, bezel high)
//   transfer  n cycles   en  = 1 (one charge transfer a cycle), n = 4, 8 or 16
//   readout   8 cycles   en  = 0 (hold), sel = 0..7, one 500 ns slot a cell
//   done                 done = 1 until the next accepted start
// All outputs change on the rising clk edge, i.e. inside PH1 (PH1 = clk high),
// so that a change of en or rst never cuts a transfer short (design review R14).
//
// nsel: 2'b00 -> n = 4, 2'b01 -> n = 8, 2'b10 -> n = 16, 2'b11 -> refused:
// err is raised for that start and no frame is run.
// start is taken at a rising clk edge while the controller is idle; a start
// while busy is ignored (the running frame goes on unchanged).
// sample: high in the second half of each readout slot (clk low); its falling
// edge is the slot's end, where the ADC takes AOUT.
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
    output logic       busy,
    output logic       done,
    output logic       err
);
    localparam logic [1:0] S_IDLE = 2'd0, S_RESET = 2'd1, S_XFER = 2'd2, S_READ = 2'd3;

    logic [1:0] state;
    logic [4:0] count;   // cycles left in the current phase, minus one
    logic [4:0] nxfer;   // transfers of the frame, taken at its start
    logic       reading; // registered: the controller is in a readout slot

    // Transfers for an accepted nsel code; 0 marks the refused code.
    function automatic logic [4:0] transfers(input logic [1:0] code);
        case (code)
            2'b00:   transfers = 5'd4;
            2'b01:   transfers = 5'd8;
            2'b10:   transfers = 5'd16;
            default: transfers = 5'd0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE;
            count <= 5'd0;
            nxfer <= 5'd0;
            en    <= 1'b0;
            rst   <= 1'b0;
            sel   <= 3'd0;
            busy  <= 1'b0;
            done  <= 1'b0;
            err   <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    if (start) begin
                        if (transfers(nsel) == 5'd0) begin
                            err  <= 1'b1;  // refused code: no frame
                            done <= 1'b0;
                        end else begin
                            err   <= 1'b0;
                            done  <= 1'b0;
                            busy  <= 1'b1;
                            nxfer <= transfers(nsel);
                            rst   <= 1'b1;
                            count <= 5'd1;  // two reset cycles
                            state <= S_RESET;
                        end
                    end
                end
                S_RESET: begin
                    if (count == 5'd0) begin
                        rst   <= 1'b0;
                        en    <= 1'b1;
                        count <= nxfer - 5'd1;
                        state <= S_XFER;
                    end else begin
                        count <= count - 5'd1;
                    end
                end
                S_XFER: begin
                    if (count == 5'd0) begin
                        en    <= 1'b0;
                        sel   <= 3'd0;
                        count <= 5'd7;  // eight readout slots
                        state <= S_READ;
                    end else begin
                        count <= count - 5'd1;
                    end
                end
                default: begin  // S_READ
                    if (count == 5'd0) begin
                        sel   <= 3'd0;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= S_IDLE;
                    end else begin
                        sel   <= sel + 3'd1;
                        count <= count - 5'd1;
                    end
                end
            endcase
        end
    end

    assign reading = (state == S_READ);

    // sample = reading AND clk low: reading changes only just after a rising
    // edge, while clk is high, so the gate cannot glitch (the usual
    // enable-then-AND clock gate). It rises at the falling edge inside a slot
    // and falls with the rising edge that ends the slot.
    assign sample = reading & ~clk;
endmodule
