// The PFD of pfd_div8 (ccpc's Verilog view) on the kit's sc_hd functional models, one comparison at a time, at
// exact phase offsets. FB comes through the divider from a free-running CKV (100 MHz, FB 12.5 MHz), so its edges
// fall at known times: the first one observed, then one every 8 CKV periods (checked). REF rises `d` before each
// (d > 0: REF leads; d < 0: FB leads) for 10 ns. In the model each flip-flop's clock-to-Q and reset-to-Q is one
// unit delay (UD) and the gates have none, so for a lead d the leading line's pulse is d + UD wide and the other's
// UD (the reset pulse: both high, then the nand resets both), to the 1 ps the models resolve.
// Sense: REF leading gives UP wider by the lead, FB leading gives DN. Each comparison ends with both low, after
// one pulse on each line; UP and DN are never high together for longer than the reset delay UD. UPB and DNB are
// the complements of UP and DN at every sample (pfd_watch.v).
`timescale 1ns / 100fs
`default_nettype none
module tb_pfd_phase;
    localparam real UD = `UD;  // the models' unit delay (ns), as the runner sets UNIT_DELAY
    localparam real TV = 10.0;  // CKV period (ns)
    localparam real TF = 8 * TV;  // FB period: 80 ns
    localparam real TOL = 0.001;  // the models' time resolution (1 ps)
    localparam integer MIN_SAMPLES = 10000;  // the complements want more samples than this (the watch ran)
    localparam integer NOFF = 15;  // offsets a pass
    localparam integer PASSES = 2;  // every offset twice, at different times in the divider's sequence
    reg REF, CKV;
    wire FB, UP, UPB, DN, DNB;
    supply1 vdd;
    supply0 vss;
    pfd_div8 dut (.VDD(vdd), .VSS(vss), .REF(REF), .CKV(CKV), .FB(FB), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
    pfd_watch w (.UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
    `include "start.vh"

    // REF's lead over FB (ns, whole ps): from below one unit delay to a third of the FB period, both signs, and 0
    function real offset;
        input integer k;
        case (k % NOFF)
            0: offset = 0.0;
            1: offset = 0.25;
            2: offset = 0.5;
            3: offset = 1.0;
            4: offset = 2.0;
            5: offset = 3.7;
            6: offset = 12.34;
            7: offset = 25.0;
            8: offset = -0.25;
            9: offset = -0.5;
            10: offset = -1.0;
            11: offset = -2.0;
            12: offset = -3.7;
            13: offset = -12.34;
            default: offset = -25.0;
        endcase
    endfunction

    function near;
        input real a, b;
        near = a - b < TOL && b - a < TOL;
    endfunction

    // a bound in simulated time (a count of FB periods, never seconds): a wait for FB that never ends (a divider
    // stuck at X) prints a FAIL line and stops without the END line, which the runner then reports as cut short
    localparam real LIMIT = 2 * (NOFF * PASSES + 3) * TF;
    initial begin
        #(LIMIT);
        $display("FAIL phase: still running after %.0f ns of simulated time (FB stopped?): cut short", LIMIT);
        $finish;
    end

    reg ckv_on = 0;
    initial begin
        wait (ckv_on);
        forever #(TV / 2) CKV = ~CKV;
    end
    integer k, lead_n = 0, lead_ok = 0, lag_n = 0, lag_ok = 0, zero_n = 0, zero_ok = 0, ends_ok = 0, fb_ok = 0;
    real t0, fb_k, d, wl, wr;
    real fb_at = -1.0;
    integer fb_rises = 0;
    always @(posedge FB) begin
        fb_at = $realtime;
        fb_rises = fb_rises + 1;
    end

    initial begin
        start_block;
        verdict(started_known(0), "phase: starts known after the forced load and reset (FB, UP, DN 0; UPB, DNB 1)");
        w.armed = 1;
        ckv_on = 1;
        @(posedge FB) t0 = $realtime;
        // a first comparison, not counted: FB's first edge set DN, REF's edge now ends it
        REF = 1'b1;
        #10 REF = 1'b0;
        #(t0 + TF / 2 + 0.0005 - $realtime) w.clear;
        fb_rises = 0;
        for (k = 1; k <= NOFF * PASSES; k = k + 1) begin
            d = offset(k);
            fb_k = t0 + k * TF;
            #(fb_k - d - $realtime) REF = 1'b1;
            #10 REF = 1'b0;
            // the comparison's window ends half an FB period after its FB edge, when every pulse of it is over,
            // and 0.5 ps off the 1 ps grid every event falls on: never in the same time step as one
            #(fb_k + TF / 2 + 0.0005 - $realtime);
            if (fb_rises == 1 && near(fb_at, fb_k)) fb_ok = fb_ok + 1;
            fb_rises = 0;
            if (UP === 1'b0 && DN === 1'b0 && w.up_pulses == 1 && w.dn_pulses == 1) ends_ok = ends_ok + 1;
            // the leading line's width and the other's
            wl = d >= 0 ? w.up_w : w.dn_w;
            wr = d >= 0 ? w.dn_w : w.up_w;
            $display("  REF leads FB by %7.3f ns: UP %7.3f ns, DN %7.3f ns (%0d and %0d pulses)", d, w.up_w, w.dn_w,
                     w.up_pulses, w.dn_pulses);
            if (d > 0) begin
                lead_n = lead_n + 1;
                if (w.up_pulses == 1 && w.dn_pulses == 1 && near(wl - wr, d) && near(wr, UD)) lead_ok = lead_ok + 1;
            end else if (d < 0) begin
                lag_n = lag_n + 1;
                if (w.up_pulses == 1 && w.dn_pulses == 1 && near(wl - wr, -d) && near(wr, UD)) lag_ok = lag_ok + 1;
            end else begin
                zero_n = zero_n + 1;
                if (w.up_pulses == 1 && w.dn_pulses == 1 && near(wl, UD) && near(wr, UD)) zero_ok = zero_ok + 1;
            end
            w.clear;
        end
        verdict(fb_ok == NOFF * PASSES, $sformatf(
                "phase: FB rose once and on time (8 CKV periods after the last) at %0d of %0d comparisons", fb_ok, NOFF * PASSES));
        verdict(lead_n > 0 && lead_ok == lead_n, $sformatf({"sense: REF leading FB by d (0.25 to 25 ns) gives UP pulses ",
                "d wider than DN's (to 1 ps) and DN the reset width (%.3f ns) at %0d of %0d comparisons"},
                UD, lead_ok, lead_n));
        verdict(lag_n > 0 && lag_ok == lag_n, $sformatf({"sense: FB leading REF by d (0.25 to 25 ns) gives DN pulses ",
                "d wider than UP's (to 1 ps) and UP the reset width (%.3f ns) at %0d of %0d comparisons"},
                UD, lag_ok, lag_n));
        verdict(zero_n > 0 && zero_ok == zero_n, $sformatf({"phase: equal edges give UP and DN both the reset width ",
                "(%.3f ns; no dead zone in the model) at %0d of %0d comparisons"}, UD, zero_ok, zero_n));
        verdict(ends_ok == NOFF * PASSES, $sformatf({"reset: %0d of %0d comparisons end with UP and DN low after one ",
                "pulse each"}, ends_ok, NOFF * PASSES));
        verdict(w.both_max > 0 && w.both_max < UD + TOL, $sformatf({"reset: UP and DN high together for %.3f ns at ",
                "most (want the reset delay, %.3f ns)"}, w.both_max, UD));
        verdict(w.wrong == 0 && w.samples > MIN_SAMPLES, $sformatf({"complements: UPB = ~UP and DNB = ~DN at %0d of %0d ",
                "samples%0s"}, w.samples - w.wrong, w.samples, w.miss_note(0)));
        $display("END tb_pfd_phase checks=%0d", checks);
        $finish;
    end
endmodule
`default_nettype wire
