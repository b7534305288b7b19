module tristate4 (
    input  wire       enable,
    input  wire [3:0] a,
    output wire [3:0] y
);

    assign y = enable ? ~a : 4'bz;

endmodule
