// The divide-by-8 of pfd_div8 (ccpc's Verilog view) on the kit's sc_hd functional models: every FB period holds
// exactly 8 CKV rising edges, over 100 FB periods at the top and the bottom of the VCO's range (128 and 64 MHz),
// FB is high for 4 of them, and FB rises a fixed delay after its CKV edge (the ripple through three flip-flops,
// one unit delay each: the model's clock-to-Q).
`timescale 1ns / 100fs
`default_nettype none
module tb_div8;
    localparam real UD = `UD;  // the models' unit delay (ns), as the runner sets UNIT_DELAY
    localparam integer PERIODS = 100;
    localparam real TOL = 0.001;  // the models' time resolution (1 ps): FB's delay after its CKV edge, to within it
    reg REF, CKV;
    wire FB, UP, UPB, DN, DNB;
    supply1 vdd;
    supply0 vss;
    pfd_div8 dut (.VDD(vdd), .VSS(vss), .REF(REF), .CKV(CKV), .FB(FB), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
    `include "start.vh"

    // per FB period (rising edge to rising edge): CKV rising edges, and those of them that found FB high
    reg counting = 0, seen_fb = 0;
    integer edges = 0, high = 0, periods = 0, n_min, n_max, h_min, h_max;
    real ckv_at = 0.0, lat, lat_min, lat_max;

    always @(posedge CKV)
        if (counting) begin
            ckv_at = $realtime;
            edges = edges + 1;
            if (FB === 1'b1) high = high + 1;
        end
    always @(posedge FB)
        if (counting) begin
            lat = $realtime - ckv_at;
            if (lat < lat_min) lat_min = lat;
            if (lat > lat_max) lat_max = lat;
            if (seen_fb) begin
                periods = periods + 1;
                if (edges < n_min) n_min = edges;
                if (edges > n_max) n_max = edges;
                if (high < h_min) h_min = high;
                if (high > h_max) h_max = high;
            end
            seen_fb = 1;
            edges = 0;
            high = 0;
        end

    // CKV at half-period `h` ns (whole ps) until PERIODS full FB periods are counted, then the verdict
    task run_at;
        input real h;
        begin
            seen_fb = 0;
            edges = 0;
            high = 0;
            periods = 0;
            n_min = 1 << 30;
            n_max = 0;
            h_min = 1 << 30;
            h_max = 0;
            lat_min = 1.0e9;
            lat_max = 0.0;
            counting = 1;
            // 8 edges a period and a margin: a divider that divides by more than 8 ends short of PERIODS
            repeat (8 * (PERIODS + 2)) begin
                #h CKV = 1'b1;
                #h CKV = 1'b0;
                if (periods >= PERIODS) disable run_at;
            end
        end
    endtask

    initial begin
        start_block;
        verdict(started_known(0), "div8: starts known after the forced load (FB 0, every flip-flop's Q_N 1)");
        run_at(3.906);
        counting = 0;
        verdict(periods == PERIODS && n_min == 8 && n_max == 8, $sformatf(
                "div8: CKV at 128 MHz: %0d FB periods (want %0d), each %0d to %0d CKV rising edges (want 8)",
                periods, PERIODS, n_min, n_max));
        verdict(periods == PERIODS && h_min == 4 && h_max == 4
                && lat_max - lat_min < TOL && lat_min > 3.0 * UD - TOL && lat_min < 3.0 * UD + TOL,
                $sformatf({"div8: FB high at %0d to %0d of the 8 CKV edges (want 4: duty 50 %%), rising %.3f to %.3f ns ",
                           "after its CKV edge (want 3 unit delays, %.3f ns: the ripple)"},
                          h_min, h_max, lat_min, lat_max, 3.0 * UD));
        run_at(7.812);
        counting = 0;
        verdict(periods == PERIODS && n_min == 8 && n_max == 8, $sformatf(
                "div8: CKV at 64 MHz: %0d FB periods (want %0d), each %0d to %0d CKV rising edges (want 8)",
                periods, PERIODS, n_min, n_max));
        $display("END tb_div8 checks=%0d", checks);
        $finish;
    end
endmodule
`default_nettype wire
