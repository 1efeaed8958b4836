`timescale 1ns / 1ps
// Self-checking bench of modedec, on the RTL or on the gate netlist (the same ports). The mode pins start
// undriven; once driven, every output must be known and match the decode table within SETTLE_NS, and stay
// so until the pins move again. Modes are run up, down, in Gray order and over every ordered pair, and each
// mode is also entered straight from undriven pins.
module modedec_tb;
    localparam real SETTLE_NS = 10.0;  // unit-delay gates: a few cells deep, 1 ns each
    localparam real HOLD_NS   = 40.0;

    logic m1 = 1'bz, m0 = 1'bz;
    wire s1, s1b, s2, s2b, s3, s3b, sz1, sz1b;
    int failures = 0, checks = 0;
    bit watching = 0;

    modedec dut (.*);

    // decode table: {s1, s2, s3, sz1} for modes 00 low-pass, 01 band-pass, 10 high-pass, 11 notch
    function automatic logic [3:0] expected(input logic [1:0] mode);
        case (mode)
            2'b00: return 4'b0101;
            2'b01: return 4'b1000;
            2'b10: return 4'b0010;
            default: return 4'b0100;
        endcase
    endfunction

    wire [7:0] outs = {s1, s1b, s2, s2b, s3, s3b, sz1, sz1b};

    task automatic check(input logic [1:0] mode, input string when);
        logic [3:0] e = expected(mode);
        logic [7:0] want = {e[3], ~e[3], e[2], ~e[2], e[1], ~e[1], e[0], ~e[0]};
        checks++;
        if ($isunknown(outs) || outs !== want) begin
            failures++;
            $display("FAIL mode %b %s: s1 s1b s2 s2b s3 s3b sz1 sz1b = %b, want %b", mode, when, outs, want);
        end
    endtask

    // a settled output must not move while the pins stand still
    always @(outs) if (watching) begin
        failures++;
        $display("FAIL %0t: outputs moved to %b with the pins at %b%b", $time, outs, m1, m0);
    end

    task automatic apply(input logic [1:0] mode, input string when);
        watching = 0;
        {m1, m0} = mode;
        #(SETTLE_NS);
        check(mode, {when, ", settled"});
        watching = 1;
        #(HOLD_NS);
        watching = 0;
        check(mode, {when, ", held"});
    endtask

    task automatic undrive();
        watching = 0;
        {m1, m0} = 2'bzz;
        #(HOLD_NS);
    endtask

    initial begin
        // power-up: pins undriven, then each mode straight from there
        for (int m = 0; m < 4; m++) begin
            undrive();
            apply(m[1:0], "from undriven pins");
        end
        // orders: up, down, Gray
        for (int m = 0; m < 4; m++) apply(m[1:0], "counting up");
        for (int m = 3; m >= 0; m--) apply(m[1:0], "counting down");
        apply(2'b00, "gray"); apply(2'b01, "gray"); apply(2'b11, "gray"); apply(2'b10, "gray");
        // every ordered pair of modes
        for (int a = 0; a < 4; a++)
            for (int b = 0; b < 4; b++)
                if (a != b) begin
                    apply(a[1:0], "pair, first");
                    apply(b[1:0], "pair, second");
                end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
