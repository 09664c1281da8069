// Included inside each testbench module (it names the testbench's REF and CKV and the instance `dut`).
// The kit's functional models start every flip-flop at X, and the divider has no reset. start_block() loads
// known states by force, as a power-on state would:
// - the divider: the nets its flip-flops' D pins read (q0n, q1n, q2n: the description's names, crates/ccp/src/
//   cells/pfd/mod.rs) are forced to 0 while a clock edge reaches each flip-flop, so each one loads Q = 0. CKV
//   clocks XDIV0; releasing q0n lets it rise to XDIV0's Q_N = 1, which is XDIV1's clock edge while q1n is still
//   forced 0; releasing q1n in turn clocks XDIV2 while q2n is still forced 0. Then Q0 = Q1 = Q2 = 0 and FB = 0.
// - the PFD: rst_b is forced low (both flip-flops reset), then released, and the nand holds it high (UP = DN = 0).
// REF and CKV stay low throughout. `started_known` says whether every output then reads as it should.
task start_block;
    begin
        REF = 1'b0;
        CKV = 1'b0;
        force dut.q0n = 1'b0;
        force dut.q1n = 1'b0;
        force dut.q2n = 1'b0;
        force dut.rst_b = 1'b0;
        #5 CKV = 1'b1;
        #5 CKV = 1'b0;
        release dut.q0n;
        #5 release dut.q1n;
        #5 release dut.q2n;
        release dut.rst_b;
        #5;
    end
endtask

function started_known;
    input dummy;
    started_known = FB === 1'b0 && UP === 1'b0 && DN === 1'b0 && UPB === 1'b1 && DNB === 1'b1
        && dut.q0n === 1'b1 && dut.q1n === 1'b1 && dut.q2n === 1'b1 && dut.rst_b === 1'b1;
endfunction

// one verdict line; `checks` counts them for the END line the runner holds against the PASS/FAIL lines
integer checks = 0;
task verdict;
    input ok;
    input string what;
    begin
        checks = checks + 1;
        if (ok) $display("PASS %0s", what);
        else $display("FAIL %0s", what);
    end
endtask
