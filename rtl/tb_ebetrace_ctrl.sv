`timescale 1ns/1ps

module tb_ebetrace_ctrl;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic [1:0] nsel = 2'b01;
    logic en, rst, sample, men, busy, done, err;
    logic [2:0] sel;
    integer passed = 0, failed = 0;

    ebetrace_ctrl dut (.clk, .rst_n, .start, .nsel, .en, .rst, .sel,
                       .sample, .men, .busy, .done, .err);

    always #250 clk = ~clk;

    // unknown outputs, one bit per output pin, from the first reset on
    logic       reset_seen = 1'b0;
    logic [9:0] unknown_mask = 10'd0;
    integer     unknown_outputs;

    task automatic look;
        logic [9:0] pins;
        pins = {en, rst, sel, sample, men, busy, done, err};
        if (reset_seen)
            for (int i = 0; i < 10; i++)
                if ($isunknown(pins[i])) unknown_mask[i] = 1'b1;
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    // frame counters, read just after each rising edge
    // Hold cycle 0 is the idle hold entry, cycles 1..8 are the readout slots.
    integer n_rst, n_xfer, n_overlap, n_hold, n_slots, n_samples, bad_sel, edge_faults;
    integer order_faults, hold_faults, entry_faults, men_faults;
    integer idle_open = 0;
    integer rises_in_slot [0:9];
    logic   en_at_rise, rst_at_rise, men_at_rise;
    logic [2:0] sel_at_rise;
    realtime t_clk_rise = 0, t_clk_fall = 0;

    always @(posedge clk) begin
        t_clk_rise = $realtime;
        #5;
        look;
        // en must rise in the last reset cycle, and rst must fall right after it
        if (rst_at_rise && en_at_rise && !(en && !rst)) entry_faults = entry_faults + 1;
        if (rst_at_rise && !en_at_rise && !rst) entry_faults = entry_faults + 1;
        // rst stays high while idle; the frame's reset cycles are those with busy
        if (rst && busy) n_rst = n_rst + 1;
        if (rst_n && !busy && rst !== 1'b1) idle_open = idle_open + 1;
        if (rst && en) n_overlap = n_overlap + 1;
        if (en && !rst) n_xfer = n_xfer + 1;
        if (busy && !rst && !en) begin
            if (n_hold == 0) begin
                if (men !== 1'b0 || sel !== 3'd0) entry_faults = entry_faults + 1;
            end else begin
                if (sel !== n_slots[2:0]) bad_sel = bad_sel + 1;
                if (men !== 1'b1) men_faults = men_faults + 1;
                n_slots = n_slots + 1;
            end
            n_hold = n_hold + 1;
        end else if (men !== 1'b0) begin
            men_faults = men_faults + 1;
        end
        en_at_rise  = en;
        rst_at_rise = rst;
        sel_at_rise = sel;
        men_at_rise = men;
    end

    // en, rst, sel and men hold from just after the rising edge to the next one
    always @(negedge clk) begin
        t_clk_fall = $realtime;
        if (en !== en_at_rise || rst !== rst_at_rise || sel !== sel_at_rise || men !== men_at_rise)
            edge_faults = edge_faults + 1;
        #5 look;
    end

    // sample edge order and sel hold around each pulse
    // A sel change in the same time step as the sample rise belongs to the new
    // slot. The order is not checked in reset, which aborts the slot.
    realtime t_sample_rise = -1.0e9, t_sample_fall = -1.0e9;
    realtime hold_min = 1.0e9;
    logic    in_pulse = 1'b0;

    always @(posedge sample) begin
        t_sample_rise = $realtime;
        in_pulse = 1'b1;
        n_samples = n_samples + 1;
        rises_in_slot[n_hold < 9 ? n_hold : 9] += 1;
        if ($realtime != t_clk_rise || clk !== 1'b1) order_faults = order_faults + 1;
    end

    always @(negedge sample) begin
        t_sample_fall = $realtime;
        in_pulse = 1'b0;
        if (rst_n && ($realtime != t_clk_fall || clk !== 1'b0 || $realtime - t_sample_rise != 250.0))
            order_faults = order_faults + 1;
    end

    always @(sel) if (rst_n) begin
        if (in_pulse && $realtime > t_sample_rise) hold_faults = hold_faults + 1;
        if (!in_pulse) begin
            if ($realtime - t_sample_fall < 100.0) hold_faults = hold_faults + 1;
            if ($realtime - t_sample_fall < hold_min) hold_min = $realtime - t_sample_fall;
        end
    end

    task automatic clear;
        n_rst = 0; n_xfer = 0; n_overlap = 0; n_hold = 0; n_slots = 0; n_samples = 0;
        bad_sel = 0; edge_faults = 0; order_faults = 0; hold_faults = 0; entry_faults = 0;
        men_faults = 0;
        en_at_rise = 1'b0; rst_at_rise = 1'b0;
        for (int k = 0; k < 10; k++) rises_in_slot[k] = 0;
    endtask

    task automatic check(input string what, input logic ok);
        look;
        if (ok) begin passed = passed + 1; $display("PASS %s", what); end
        else    begin failed = failed + 1; $display("FAIL %s", what); end
    endtask

    // the start pulse spans one rising edge
    task automatic pulse_start(input logic [1:0] code);
        @(negedge clk); nsel = code; start = 1'b1;
        @(negedge clk); start = 1'b0;
    endtask

    task automatic run_frame(input logic [1:0] code, input integer n, input logic restart_mid);
        integer cycles, slots_one_pulse;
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
        slots_one_pulse = 0;
        for (int k = 1; k < 9; k++) if (rises_in_slot[k] == 1) slots_one_pulse++;
        check($sformatf("n=%0d reset cycles %0d == 2", n, n_rst), n_rst == 2);
        check($sformatf("n=%0d en high in exactly the last reset cycle (%0d)", n, n_overlap),
              n_overlap == 1);
        check($sformatf("n=%0d transfer cycles %0d == %0d", n, n_xfer, n), n_xfer == n);
        check($sformatf("n=%0d reset-to-transfer and hold entry order (%0d faults)", n, entry_faults),
              entry_faults == 0);
        check($sformatf("n=%0d men high in the slots alone (%0d faults)", n, men_faults),
              men_faults == 0);
        check($sformatf("n=%0d readout slots %0d == 8", n, n_slots), n_slots == 8);
        check($sformatf("n=%0d sel runs 0..7 (%0d wrong)", n, bad_sel), bad_sel == 0);
        check($sformatf("n=%0d sample pulses %0d == 8", n, n_samples), n_samples == 8);
        check($sformatf("n=%0d one sample pulse in each slot (%0d of 8)", n, slots_one_pulse),
              slots_one_pulse == 8 && rises_in_slot[0] == 0 && rises_in_slot[9] == 0);
        check($sformatf("n=%0d sample rises with the slot, falls on its falling edge (%0d faults)",
                        n, order_faults), order_faults == 0);
        check($sformatf("n=%0d sel holds from sample rise to 100 ns after its fall (%0d faults)",
                        n, hold_faults), hold_faults == 0);
        check($sformatf("n=%0d frame length %0d cycles", n, cycles), cycles == 2 + n + 1 + 8);
        check($sformatf("n=%0d en/rst/sel/men change only at rising edges (%0d faults)", n, edge_faults),
              edge_faults == 0);
        check($sformatf("n=%0d done high, err low after the frame", n), done === 1'b1 && err === 1'b0);
    endtask

    initial begin
        clear;

        // asynchronous reset with the clock low: outputs defined before any edge
        #20 rst_n = 1'b0;
        #10 check("rst high, every other output low in reset before any clock edge",
                  {en, rst, sel, sample, men, busy, done, err} === 10'b01_000_00000);
        #570 rst_n = 1'b1;
        check("idle after reset: rst high, en and busy low", en === 1'b0 && rst === 1'b1 && busy === 1'b0);

        run_frame(2'b00, 4, 1'b0);
        run_frame(2'b01, 8, 1'b0);
        run_frame(2'b10, 16, 1'b0);

        // start while busy, asking for n = 16: the n = 8 frame runs unchanged
        run_frame(2'b01, 8, 1'b1);
        check("no second frame after an ignored start", busy === 1'b0);

        // refused code
        clear;
        pulse_start(2'b11);
        repeat (20) @(negedge clk);
        check("nsel=11 raises err", err === 1'b1);
        check($sformatf("nsel=11 runs no frame (rst %0d, en %0d, busy %b)", n_rst, n_xfer, busy),
              n_rst == 0 && n_xfer == 0 && n_overlap == 0 && busy === 1'b0 && men === 1'b0);

        // a good start after a refused one clears err
        run_frame(2'b01, 8, 1'b0);

        // reset in the middle of a readout slot, with SAMPLE high
        clear;
        pulse_start(2'b00);
        wait (sample === 1'b1);
        #100 rst_n = 1'b0;
        #1 check("reset in a slot: rst high, every other output low at once",
                 {en, rst, sel, sample, men, busy, done, err} === 10'b01_000_00000);
        @(negedge clk); rst_n = 1'b1;
        run_frame(2'b00, 4, 1'b0);

        check($sformatf("hold margin %0.1f ns >= 100 ns", hold_min), hold_min >= 100.0);
        check($sformatf("rst high in every idle cycle (%0d low)", idle_open), idle_open == 0);

        unknown_outputs = 0;
        for (int i = 0; i < 10; i++) unknown_outputs += unknown_mask[i];
        check($sformatf("no output unknown after reset (pins %b: en rst sel2..0 sample men busy done err)",
                        unknown_mask), unknown_outputs == 0);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end
endmodule
