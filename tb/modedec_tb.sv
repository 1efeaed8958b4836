`timescale 1ns / 1ps
module modedec_tb;
    localparam real SETTLE_NS = 10.0;  // a few unit-delay cells deep
    localparam real HOLD_NS   = 40.0;

    logic m2 = 1'bz, m1 = 1'bz, m0 = 1'bz, pd = 1'bz;
    wire s1, s1b, s2, s2b, s3, s3b, sz1, sz1b, ap, apb, pdo, pdob;
    int failures = 0, checks = 0;
    bit watching = 0;

    modedec dut (.*);

    wire [11:0] outs = {s1, s1b, s2, s2b, s3, s3b, sz1, sz1b, ap, apb, pdo, pdob};

    // pins are {m2, m1, m0, pd}
    function automatic logic [11:0] expected(input logic [3:0] pins);
        logic [5:0] t;  // s1 s2 s3 sz1 ap pdo
        logic [11:0] want;
        if (pins[0] === 1'b1) t = 6'b000001;
        else if (pins[3] === 1'b1) t = 6'b110010;  // all-pass, C2 and R1 in
        else case (pins[2:1])
            2'b00: t = 6'b010100;  // low-pass, R1 in, z1 out
            2'b01: t = 6'b100000;  // band-pass, C2 in
            2'b10: t = 6'b001000;  // high-pass, R2 in
            default: t = 6'b010000;  // notch, R1 in
        endcase
        for (int i = 0; i < 6; i++) begin
            want[2 * i + 1] = t[i];
            want[2 * i] = ~t[i];
        end
        return want;
    endfunction

    task automatic check(input logic [3:0] pins, input string when);
        logic [11:0] want = expected(pins);
        checks++;
        if ($isunknown(outs) || outs !== want) begin
            failures++;
            $display("FAIL m2 m1 m0 pd = %b %s: s1 s1b s2 s2b s3 s3b sz1 sz1b ap apb pdo pdob = %b, want %b",
                     pins, when, outs, want);
        end
    endtask

    // no glitch while pins hold
    always @(outs) if (watching) begin
        failures++;
        $display("FAIL %0t: outputs moved to %b with m2 m1 m0 pd at %b%b%b%b", $time, outs, m2, m1, m0, pd);
    end

    task automatic settle(input logic [3:0] pins, input string when);
        #(SETTLE_NS);
        check(pins, {when, ", settled"});
        watching = 1;
        #(HOLD_NS);
        watching = 0;
        check(pins, {when, ", held"});
    endtask

    task automatic apply(input logic [3:0] pins, input string when);
        watching = 0;
        {m2, m1, m0, pd} = pins;
        settle(pins, when);
    endtask

    // outputs held through standby
    task automatic apply_quiet(input logic [3:0] pins, input string when);
        watching = 1;
        {m2, m1, m0, pd} = pins;
        settle(pins, when);
    endtask

    task automatic undrive();
        watching = 0;
        {m2, m1, m0, pd} = 4'bzzzz;
        #(HOLD_NS);
    endtask

    initial begin
        // power-up from undriven pins
        for (int p = 0; p < 16; p++) begin
            undrive();
            apply(p[3:0], "from undriven pins");
        end

        // standby first, then the mode
        for (int m = 0; m < 8; m++) begin
            undrive();
            apply(4'bzzz1, "pd alone from undriven pins");
            apply_quiet({m[2:0], 1'b1}, "mode loaded in standby");
            apply({m[2:0], 1'b0}, "pd falling after power-up");
        end

        // up, down and gray orders
        for (int p = 0; p < 16; p++) apply(p[3:0], "counting up");
        for (int p = 15; p >= 0; p--) apply(p[3:0], "counting down");
        for (int p = 0; p < 16; p++) apply(p[3:0] ^ (p[3:0] >> 1), "gray");

        // every ordered pair of modes
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++)
                if (a != b) begin
                    apply({a[2:0], 1'b0}, "pair, first");
                    apply({b[2:0], 1'b0}, "pair, second");
                end

        // power-down in every mode
        for (int m = 0; m < 8; m++) begin
            apply({m[2:0], 1'b0}, "before standby");
            apply({m[2:0], 1'b1}, "standby entered");
            apply({m[2:0], 1'b0}, "standby left");
        end

        // mode changed in standby
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++)
                if (a != b) begin
                    apply({a[2:0], 1'b0}, "standby pair, first");
                    apply({a[2:0], 1'b1}, "standby pair, standby entered");
                    apply_quiet({b[2:0], 1'b1}, "standby pair, mode changed");
                    apply({b[2:0], 1'b0}, "standby pair, pd falling");
                end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
