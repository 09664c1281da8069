// The PFD of pfd_div8 (ccpc's Verilog view) on the kit's sc_hd functional models, with a frequency difference:
// CKV at 100 MHz gives FB at 12.5 MHz (80 ns) through the divider; REF runs 5 % faster (76 ns), then 5 % slower
// (84 ns), 200 REF periods each. The phase error grows every cycle, so the leading line stays on for most of each
// period while the other pulses only for the reset: REF faster must give UP the larger on-time, REF slower DN.
// The first 20 periods of each run are left out (the change of frequency), the other 180 counted. Held to a
// ratio of 4 (the model gives tens): a wrong sign, a swapped REF/FB or a stuck line fails it by far.
// Every comparison still ends in a reset (UP and DN high together for the reset delay at most), and UPB and DNB
// are the complements of UP and DN at every sample (pfd_watch.v).
`timescale 1ns / 100fs
`default_nettype none
module tb_pfd_freq;
    localparam real UD = `UD;  // the models' unit delay (ns), as the runner sets UNIT_DELAY
    localparam real TV = 10.0;  // CKV period (ns): FB 80 ns
    localparam real TOL = 0.001;  // the models' time resolution (1 ps)
    localparam integer MIN_SAMPLES = 10000;  // the complements want more samples than this (the watch ran)
    localparam integer SETTLE = 20, COUNT = 180;
    localparam real RATIO = 4.0;
    reg REF, CKV;
    wire FB, UP, UPB, DN, DNB;
    supply1 vdd;
    supply0 vss;
    pfd_div8 dut (.VDD(vdd), .VSS(vss), .REF(REF), .CKV(CKV), .FB(FB), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
    pfd_watch w (.UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
    `include "start.vh"

    reg ckv_on = 0;
    initial begin
        wait (ckv_on);
        forever #(TV / 2) CKV = ~CKV;
    end

    // REF at period `tr` ns (whole ps), high half of it: SETTLE periods, then COUNT counted from a clear
    real up_on, dn_on, span;
    task ref_run;
        input real tr;
        begin
            repeat (SETTLE) begin
                #(tr / 2) REF = 1'b1;
                #(tr / 2) REF = 1'b0;
            end
            w.clear;
            span = $realtime;
            repeat (COUNT) begin
                #(tr / 2) REF = 1'b1;
                #(tr / 2) REF = 1'b0;
            end
            // a pulse still high counts up to now
            up_on = w.up_on + (UP === 1'b1 ? $realtime - w.up_since : 0.0);
            dn_on = w.dn_on + (DN === 1'b1 ? $realtime - w.dn_since : 0.0);
            span = $realtime - span;
        end
    endtask

    initial begin
        start_block;
        verdict(started_known(0), "freq: starts known after the forced load and reset (FB, UP, DN 0; UPB, DNB 1)");
        w.armed = 1;
        ckv_on = 1;
        ref_run(76.0);
        verdict(up_on > RATIO * dn_on, $sformatf({"sense: REF 5 %% faster than FB (76 against 80 ns): UP on %.1f %% ",
                "of %0d periods, DN %.1f %% (want UP above %.0f x DN)"}, 100.0 * up_on / span, COUNT,
                100.0 * dn_on / span, RATIO));
        ref_run(84.0);
        verdict(dn_on > RATIO * up_on, $sformatf({"sense: REF 5 %% slower than FB (84 against 80 ns): DN on %.1f %% ",
                "of %0d periods, UP %.1f %% (want DN above %.0f x UP)"}, 100.0 * dn_on / span, COUNT,
                100.0 * up_on / span, RATIO));
        verdict(w.both_max > 0 && w.both_max < UD + TOL, $sformatf({"reset: with a frequency difference, UP and DN ",
                "high together for %.3f ns at most (want the reset delay, %.3f ns)"}, w.both_max, UD));
        verdict(w.wrong == 0 && w.samples > MIN_SAMPLES, $sformatf({"complements: with a frequency difference, UPB = ~UP ",
                "and DNB = ~DN at %0d of %0d samples%0s"}, w.samples - w.wrong, w.samples, w.miss_note(0)));
        $display("END tb_pfd_freq checks=%0d", checks);
        $finish;
    end
endmodule
`default_nettype wire
