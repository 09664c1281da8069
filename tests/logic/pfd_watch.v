// The PFD's outputs as the testbenches see them (tb_pfd_phase.v, tb_pfd_freq.v): UPB and DNB against the
// complements of UP and DN at every sample, the longest time UP and DN are high together, each line's last pulse
// width, pulse count and on-time since the last clear().
// Samples fall on a 100 ps grid and 0.5 ps after every change, both 0.5 ps off the 1 ps grid every event falls on
// (the cells' `timescale 1ns/1ps, the testbenches' edges on whole ps): a sample never lands inside a time step,
// where zero-delay gates may not all have settled yet.
`timescale 1ns / 100fs
`default_nettype none
module pfd_watch (
    input wire UP,
    input wire UPB,
    input wire DN,
    input wire DNB
);
    reg armed = 0;  // set by the testbench once the block has started known
    integer samples = 0, wrong = 0;
    real first_wrong = -1.0;
    real both_since = -1.0, both_max = 0.0;
    real up_since = 0.0, dn_since = 0.0, up_w = 0.0, dn_w = 0.0, up_on = 0.0, dn_on = 0.0;
    integer up_pulses = 0, dn_pulses = 0;

    task sample;
        begin
            samples = samples + 1;
            if ((UP !== 1'b0 && UP !== 1'b1) || (DN !== 1'b0 && DN !== 1'b1) || UPB !== ~UP || DNB !== ~DN) begin
                if (wrong == 0) first_wrong = $realtime;
                wrong = wrong + 1;
            end
        end
    endtask

    initial begin
        #0.0005;
        forever begin
            if (armed) sample;
            #0.1;
        end
    end
    always @(UP or UPB or DN or DNB) if (armed) #0.0005 sample;

    always @(posedge UP) up_since = $realtime;
    always @(posedge DN) dn_since = $realtime;
    always @(negedge UP)
        if (armed) begin
            up_w = $realtime - up_since;
            up_on = up_on + up_w;
            up_pulses = up_pulses + 1;
        end
    always @(negedge DN)
        if (armed) begin
            dn_w = $realtime - dn_since;
            dn_on = dn_on + dn_w;
            dn_pulses = dn_pulses + 1;
        end
    always @(UP or DN)
        if (UP === 1'b1 && DN === 1'b1) begin
            if (both_since < 0) both_since = $realtime;
        end else if (both_since >= 0) begin
            if ($realtime - both_since > both_max) both_max = $realtime - both_since;
            both_since = -1.0;
        end

    // " (first miss at T ns)" once a sample missed, else empty (Icarus loses a string chosen by ?: among
    // $sformatf's arguments, so the testbenches call this)
    function string miss_note(input integer unused);
        if (wrong != 0) miss_note = $sformatf(" (first miss at %.4f ns)", first_wrong);
        else miss_note = "";
    endfunction

    // a new count: on-times run from now (a pulse already high counts from now on)
    task clear;
        begin
            up_on = 0.0;
            dn_on = 0.0;
            up_pulses = 0;
            dn_pulses = 0;
            if (UP === 1'b1) up_since = $realtime;
            if (DN === 1'b1) dn_since = $realtime;
        end
    endtask
endmodule
`default_nettype wire
