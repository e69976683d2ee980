// weyrbl BIST bench top

module weyrbl_bist_bench (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  sys_a,
    input  logic [15:0] sys_d,
    input  logic        sys_re,
    input  logic        sys_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_re,
    output logic        mem_we,
    output logic [15:0] mem_q,
    output logic        busy,
    output logic        done,
    output logic        passed,
    output logic [3:0]  fail_addr,
    output logic [15:0] fail_bits
);

    weyrbl_bist bist (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .sys_a     (sys_a),
        .sys_d     (sys_d),
        .sys_re    (sys_re),
        .sys_we    (sys_we),
        .mem_q     (mem_q),
        .mem_a     (mem_a),
        .mem_d     (mem_d),
        .mem_re    (mem_re),
        .mem_we    (mem_we),
        .busy      (busy),
        .done      (done),
        .pass      (passed),
        .fail_addr (fail_addr),
        .fail_bits (fail_bits)
    );

    weyrbl_stub array (
        .CLK (clk),
        .A   (mem_a),
        .D   (mem_d),
        .RE  (mem_re),
        .WE  (mem_we),
        .Q   (mem_q)
    );

endmodule
