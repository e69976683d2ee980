// weyrbl BIST reset testbench

`timescale 1ns / 1ps

module weyrbl_bist_reset_tb;

    localparam int OUTPUT_BITS = 45;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [3:0]  sys_a;
    logic [15:0] sys_d;
    logic        sys_re;
    logic        sys_we;
    logic [15:0] mem_q;

    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_re;
    logic        mem_we;
    logic        busy;
    logic        done;
    logic        pass;
    logic [3:0]  fail_addr;
    logic [15:0] fail_bits;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int                     checks;

    weyrbl_bist dut (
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
        .pass      (pass),
        .fail_addr (fail_addr),
        .fail_bits (fail_bits)
    );

    assign outputs = {mem_a, mem_d, mem_re, mem_we, busy, done, pass, fail_addr, fail_bits};

    // Collect the output bits that are not 0 or 1
    task automatic check_outputs(input string when);
        int found;
        found = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown[index] = 1'b1;
                found++;
            end
        end
        checks++;
        $display("%-34s busy %b done %b pass %b fail_addr %h fail_bits %h, %0d unknown bits",
                 when, busy, done, pass, fail_addr, fail_bits, found);
    endtask

    // Drive the system port at random, as a system would
    task automatic random_system_cycle();
        sys_a  = $urandom;
        sys_d  = $urandom;
        sys_re = $urandom;
        sys_we = !sys_re && $urandom_range(1);
    endtask

    initial begin
        unknown = '0;
        checks  = 0;

        // Power up with every input unknown
        {clk, rst_n, start, sys_a, sys_d, sys_re, sys_we, mem_q} = 'x;
        #5;

        // Assert reset with the clock still unknown
        rst_n = 1'b0;
        random_system_cycle();
        #1;
        check_outputs("reset asserted, clock unknown");

        // Clock in reset with start and Q still unknown
        clk = 1'b0;
        repeat (3) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            random_system_cycle();
        end
        #1;
        check_outputs("three clock edges in reset");

        // Release reset away from the edge, start low, Q unknown
        #4 rst_n = 1'b1;
        start = 1'b0;
        repeat (8) begin
            #5 clk = 1'b1;
            #1;
            check_outputs("clocked after reset");
            #4;
            #10 clk = 1'b0;
            random_system_cycle();
        end

        $display("%0d checks, unknown mask %b", checks, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
