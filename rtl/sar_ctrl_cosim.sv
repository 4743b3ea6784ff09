// ------------------------------------------------------------
// sar_ctrl_cosim.sv  sar_ctrl wrapper for d_cosim with Verilator
// ------------------------------------------------------------

// vlnggen lists the top ports in Verilator's member order, which sorts
// them by width class, so the inputs form one vector. The outputs out[33:0]
// are split into two 17-bit halves of one class, declared high half first,
// because the d_cosim shim tests output bits with an int (1 << i) and
// misreads bit 31 and above. The node list of the A device then still runs
// from out[33] down to out[0].
module sar_ctrl_cosim (
    input  logic [4:0]  in,
    output logic [16:0] out_high,
    output logic [16:0] out_low
);
    logic [33:0] out;

    assign out_high = out[33:17];
    assign out_low  = out[16:0];

    sar_ctrl core (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .pd     (in[2]),
        .outp   (in[3]),
        .outn   (in[4]),
        .cp     (out[9:0]),
        .cn     (out[19:10]),
        .sample (out[20]),
        .clkc   (out[21]),
        .vcm_en (out[22]),
        .code   (out[32:23]),
        .valid  (out[33])
    );
endmodule
