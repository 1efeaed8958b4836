module modedec (
    input  logic m2,
    input  logic m1,
    input  logic m0,
    input  logic pd,
    output logic s1,
    output logic s1b,
    output logic s2,
    output logic s2b,
    output logic s3,
    output logic s3b,
    output logic sz1,
    output logic sz1b,
    output logic ap,
    output logic apb,
    output logic pdo,
    output logic pdob
);
    logic [4:0] mode;

    // s1 s2 s3 sz1 ap
    always_comb begin
        casez ({m2, m1, m0})
            3'b000:  mode = 5'b01010;  // low-pass
            3'b001:  mode = 5'b10000;  // band-pass
            3'b010:  mode = 5'b00100;  // high-pass
            3'b011:  mode = 5'b01000;  // notch
            3'b1??:  mode = 5'b11001;  // all-pass
            default: mode = 'x;
        endcase
    end

    // standby clears every switch
    assign {s1, s2, s3, sz1, ap} = mode & {5{~pd}};
    assign pdo = pd;

    assign {s1b, s2b, s3b, sz1b, apb, pdob} = ~{s1, s2, s3, sz1, ap, pdo};
endmodule
