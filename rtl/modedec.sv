// Mode decoder of the input router and the output selector. s1, s2, s3 put `in` on the foot of C2, R1, R2;
// sz1 reads z1. Each xb is the complement of x, for the other side of its transmission gate.
module modedec (
    input  logic m1,
    input  logic m0,
    output logic s1,
    output logic s1b,
    output logic s2,
    output logic s2b,
    output logic s3,
    output logic s3b,
    output logic sz1,
    output logic sz1b
);
    always_comb begin
        case ({m1, m0})
            //                        s1    s2    s3    sz1
            2'b00:   {s1, s2, s3, sz1} = {1'b0, 1'b1, 1'b0, 1'b1};  // low-pass: in on R1, read z1
            2'b01:   {s1, s2, s3, sz1} = {1'b1, 1'b0, 1'b0, 1'b0};  // band-pass: in on C2
            2'b10:   {s1, s2, s3, sz1} = {1'b0, 1'b0, 1'b1, 1'b0};  // high-pass: in on R2
            2'b11:   {s1, s2, s3, sz1} = {1'b0, 1'b1, 1'b0, 1'b0};  // notch: in on R1
            default: {s1, s2, s3, sz1} = 4'bxxxx;
        endcase
    end

    assign {s1b, s2b, s3b, sz1b} = ~{s1, s2, s3, sz1};
endmodule
