// weyrbl March C- BIST

module weyrbl_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  sys_a,
    input  logic [15:0] sys_d,
    input  logic        sys_re,
    input  logic        sys_we,
    input  logic [15:0] mem_q,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_re,
    output logic        mem_we,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr,
    output logic [15:0] fail_bits
);

    // A run is 321 cycles from the edge that takes start to the edge that raises done:
    // 2 backgrounds x 160 operations, one a cycle, and one more to compare the last read.

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] MARCH = 2'd1;
    localparam logic [1:0] FLUSH = 2'd2;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic [1:0]  state;
    logic        start_last;
    logic        background;
    logic [2:0]  element;
    logic [3:0]  step;
    logic        second;
    logic        failed;

    logic        check;
    logic [3:0]  check_address;
    logic [15:0] check_word;

    logic        op_read;
    logic        op_invert;
    logic        op_last;
    logic        descending;
    logic [3:0]  address;
    logic [15:0] word;
    logic [15:0] difference;
    logic        mismatch;

    // Decode the March operation
    // element 0: w0
    // element 1: up, r0 w1
    // element 2: up, r1 w0
    // element 3: down, r0 w1
    // element 4: down, r1 w0
    // element 5: r0
    always_comb begin
        op_read    = 1'b0;
        op_invert  = 1'b0;
        op_last    = 1'b1;
        descending = 1'b0;
        case (element)
            3'd0: begin
                op_read = 1'b0;
            end
            3'd1: begin
                op_read   = ~second;
                op_invert = second;
                op_last   = second;
            end
            3'd2: begin
                op_read   = ~second;
                op_invert = ~second;
                op_last   = second;
            end
            3'd3: begin
                op_read    = ~second;
                op_invert  = second;
                op_last    = second;
                descending = 1'b1;
            end
            3'd4: begin
                op_read    = ~second;
                op_invert  = ~second;
                op_last    = second;
                descending = 1'b1;
            end
            default: begin
                op_read = 1'b1;
            end
        endcase
    end

    // Form the address and the data word
    // The step counter always counts up, and a descending element walks its complement.
    assign address = descending ? ~step : step;
    assign word = (background ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000) ^ {16{op_invert}};

    // Compare the read issued one cycle earlier
    assign difference = mem_q ^ check_word;
    assign mismatch   = check && (difference != 16'h0000);

    // Pass the system port through while idle
    assign busy   = (state != IDLE);
    assign mem_a  = busy ? address : sys_a;
    assign mem_d  = busy ? word : sys_d;
    assign mem_re = busy ? (state == MARCH) && op_read : sys_re;
    assign mem_we = busy ? (state == MARCH) && !op_read : sys_we;

    // Sequence the run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            start_last    <= 1'b0;
            background    <= 1'b0;
            element       <= 3'd0;
            step          <= 4'd0;
            second        <= 1'b0;
            check         <= 1'b0;
            check_address <= 4'd0;
            check_word    <= 16'h0000;
            failed        <= 1'b0;
            done          <= 1'b0;
            pass          <= 1'b0;
            fail_addr     <= 4'd0;
            fail_bits     <= 16'h0000;
        end else begin
            start_last <= start;

            // Register the read for the next edge
            check         <= (state == MARCH) && op_read;
            check_address <= address;
            check_word    <= word;

            // Latch the first failure only
            if (mismatch && !failed) begin
                failed    <= 1'b1;
                fail_addr <= check_address;
                fail_bits <= difference;
            end

            case (state)
                IDLE: begin
                    // Start on a rising start, so a level held high runs once
                    // start_last resets low, so a start held high through reset runs once after it.
                    if (start && !start_last) begin
                        state      <= MARCH;
                        background <= 1'b0;
                        element    <= 3'd0;
                        step       <= 4'd0;
                        second     <= 1'b0;
                        failed     <= 1'b0;
                        done       <= 1'b0;
                        pass       <= 1'b0;
                        fail_addr  <= 4'd0;
                        fail_bits  <= 16'h0000;
                    end
                end

                MARCH: begin
                    if (!op_last) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        step   <= step + 4'd1;
                        if (step == 4'hF) begin
                            if (element == LAST_ELEMENT) begin
                                element    <= 3'd0;
                                background <= ~background;
                                if (background) begin
                                    state <= FLUSH;
                                end
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                end

                default: begin
                    // Finish once the last read is compared
                    state <= IDLE;
                    done  <= 1'b1;
                    pass  <= !(failed || mismatch);
                end
            endcase
        end
    end

endmodule
