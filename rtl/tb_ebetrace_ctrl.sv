// Icarus test bench of the Ebetrace controller alone.
// Checks, for each accepted nsel code, the frame of the architecture §2:
// 2 reset cycles, n transfer cycles (n = 4, 8, 16), 8 readout slots with
// sel = 0..7 and one sample pulse each, busy over the frame and done after;
// that en and rst change only at rising clk edges (R14); that a start while
// busy is ignored; and that nsel = 11 raises err and runs no frame.
// Ends with the line "N passed, M failed".
`timescale 1ns/1ps

module tb_ebetrace_ctrl;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [1:0] nsel = 2'b01;
    logic en, rst, sample, busy, done, err;
    logic [2:0] sel;
    integer passed = 0, failed = 0;

    ebetrace_ctrl dut (.clk, .rst_n, .start, .nsel, .en, .rst, .sel,
                       .sample, .busy, .done, .err);

    always #250 clk = ~clk;  // 2 MHz

    // Counters of one frame, sampled in the middle of each clk-high half.
    integer n_rst, n_en, n_slots, n_samples, bad_sel, edge_faults;
    logic   en_at_rise, rst_at_rise;
    always @(posedge clk) begin
        #5;  // outputs settle just after the edge
        en_at_rise  = en;
        rst_at_rise = rst;
        if (rst) n_rst = n_rst + 1;
        if (en) n_en = n_en + 1;
        if (busy && !rst && !en) begin
            if (sel !== n_slots[2:0]) bad_sel = bad_sel + 1;
            n_slots = n_slots + 1;
        end
    end
    // en and rst must hold from just after the rising edge to the next one.
    always @(negedge clk) begin
        if (en !== en_at_rise || rst !== rst_at_rise) edge_faults = edge_faults + 1;
    end
    always @(posedge sample) n_samples = n_samples + 1;

    task automatic clear;
        n_rst = 0; n_en = 0; n_slots = 0; n_samples = 0; bad_sel = 0; edge_faults = 0;
    endtask

    task automatic check(input string what, input logic ok);
        if (ok) begin passed = passed + 1; $display("PASS %s", what); end
        else    begin failed = failed + 1; $display("FAIL %s", what); end
    endtask

    // Start a frame with the given code; the start pulse spans one rising edge.
    task automatic pulse_start(input logic [1:0] code);
        @(negedge clk); nsel = code; start = 1'b1;
        @(negedge clk); start = 1'b0;
    endtask

    task automatic run_frame(input logic [1:0] code, input integer n, input logic restart_mid);
        integer cycles;
        clear;
        pulse_start(code);
        cycles = 0;
        while (busy && cycles < 40) begin
            @(negedge clk);
            cycles = cycles + 1;
            if (restart_mid && cycles == 5) begin nsel = 2'b10; start = 1'b1; end
            if (restart_mid && cycles == 6) start = 1'b0;
        end
        repeat (3) @(negedge clk);
        check($sformatf("n=%0d reset cycles %0d == 2", n, n_rst), n_rst == 2);
        check($sformatf("n=%0d transfer cycles %0d == %0d", n, n_en, n), n_en == n);
        check($sformatf("n=%0d readout slots %0d == 8", n, n_slots), n_slots == 8);
        check($sformatf("n=%0d sel runs 0..7 (%0d wrong)", n, bad_sel), bad_sel == 0);
        check($sformatf("n=%0d sample pulses %0d == 8", n, n_samples), n_samples == 8);
        check($sformatf("n=%0d frame length %0d cycles", n, cycles), cycles == 2 + n + 8);
        check($sformatf("n=%0d en/rst change only at rising edges (%0d faults)", n, edge_faults),
              edge_faults == 0);
        check($sformatf("n=%0d done high, err low after the frame", n), done === 1'b1 && err === 1'b0);
    endtask

    initial begin
        clear;
        #600 rst_n = 1'b1;
        check("idle after reset: en, rst, busy low", en === 1'b0 && rst === 1'b0 && busy === 1'b0);
        run_frame(2'b00, 4, 1'b0);
        run_frame(2'b01, 8, 1'b0);
        run_frame(2'b10, 16, 1'b0);
        // A start while busy (asking for n = 16) is ignored: the n = 8 frame runs unchanged.
        run_frame(2'b01, 8, 1'b1);
        check("no second frame after an ignored start", busy === 1'b0);
        // The refused code: err, and no frame.
        clear;
        pulse_start(2'b11);
        repeat (20) @(negedge clk);
        check("nsel=11 raises err", err === 1'b1);
        check($sformatf("nsel=11 runs no frame (rst %0d, en %0d, busy %b)", n_rst, n_en, busy),
              n_rst == 0 && n_en == 0 && busy === 1'b0);
        // A good start after a refused one clears err and runs.
        run_frame(2'b01, 8, 1'b0);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
