// weyrbl array, cycle-level model with faults

// The fault comes from the parameters, and a plusarg of the same name overrides each one:
//   +fault=none|stuck0|stuck1|rise|fall|coupling_idempotent|coupling_inversion|alias|bridge
//   +victim=N +bit=N           the faulty cell (word, bit), or the lower bit of a bridge
//   +aggressor=N               coupling, the word whose cell at the same bit disturbs the victim
//   +aggressor_edge=rise|fall  coupling, the transition of the aggressor that acts
//   +forced=0|1                idempotent coupling, the value the victim is forced to
//   +ignored=N                 alias, the address bit that the decoder ignores
// A rise fault is a cell that cannot go from 0 to 1, a fall fault one that cannot go from 1 to 0.
// A bridge shorts bits bit and bit+1 of the victim word, which read as their AND.

module weyrbl_stub #(
    parameter string FAULT          = "none",
    parameter int    VICTIM         = 0,
    parameter int    BIT            = 0,
    parameter int    AGGRESSOR      = 1,
    parameter string AGGRESSOR_EDGE = "rise",
    parameter int    FORCED         = 0,
    parameter int    IGNORED        = 2
) (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        RE,
    input  logic        WE,
    output logic [15:0] Q
);

    string fault          = FAULT;
    int    victim         = VICTIM;
    int    bit_index      = BIT;
    int    aggressor      = AGGRESSOR;
    string aggressor_edge = AGGRESSOR_EDGE;
    int    forced         = FORCED;
    int    ignored        = IGNORED;

    logic [15:0] cells [16];
    int          violations = 0;

    // Read the fault and clear the array
    initial begin
        void'($value$plusargs("fault=%s", fault));
        void'($value$plusargs("victim=%d", victim));
        void'($value$plusargs("bit=%d", bit_index));
        void'($value$plusargs("aggressor=%d", aggressor));
        void'($value$plusargs("aggressor_edge=%s", aggressor_edge));
        void'($value$plusargs("forced=%d", forced));
        void'($value$plusargs("ignored=%d", ignored));
        for (int row = 0; row < 16; row++) begin
            cells[row] = 16'h0000;
        end
        Q = 16'h0000;
        $display("weyrbl_stub: fault %0s, victim %0d bit %0d, aggressor %0d on %0s, forced %0d, ignored A%0d",
                 fault, victim, bit_index, aggressor, aggressor_edge, forced, ignored);
    end

    // Decode the row
    function automatic int row_of(input logic [3:0] address);
        logic [3:0] row;
        row = address;
        if (fault == "alias") begin
            row[ignored] = 1'b0;
        end
        return row;
    endfunction

    // Read a word through the cell faults
    function automatic logic [15:0] stored(input int row);
        logic [15:0] value;
        logic        both;
        value = cells[row];
        if (row == victim) begin
            if (fault == "stuck0") begin
                value[bit_index] = 1'b0;
            end else if (fault == "stuck1") begin
                value[bit_index] = 1'b1;
            end else if (fault == "bridge") begin
                both = value[bit_index] & value[bit_index + 1];
                value[bit_index]     = both;
                value[bit_index + 1] = both;
            end
        end
        return value;
    endfunction

    // Write a word through the cell and coupling faults
    task automatic write_word(input int row, input logic [15:0] data);
        logic [15:0] previous;
        logic [15:0] written;
        logic        rose;
        logic        fell;
        previous = cells[row];
        written  = data;
        if (row == victim && fault == "rise" && !previous[bit_index] && data[bit_index]) begin
            written[bit_index] = 1'b0;
        end
        if (row == victim && fault == "fall" && previous[bit_index] && !data[bit_index]) begin
            written[bit_index] = 1'b1;
        end
        cells[row] = written;

        rose = !previous[bit_index] && written[bit_index];
        fell = previous[bit_index] && !written[bit_index];
        if (row == aggressor && ((aggressor_edge == "rise") ? rose : fell)) begin
            if (fault == "coupling_idempotent") begin
                cells[victim][bit_index] = forced[0];
            end else if (fault == "coupling_inversion") begin
                cells[victim][bit_index] = ~cells[victim][bit_index];
            end
        end
    endtask

    // Capture at the rising edge, Q valid in the same cycle
    // A cycle with RE and WE both high, or either unknown, is counted and ignored, so a
    // testbench can check the count rather than parse the log.
    always @(posedge CLK) begin
        if ((RE !== 1'b0 && RE !== 1'b1) || (WE !== 1'b0 && WE !== 1'b1) || (RE && WE)) begin
            violations <= violations + 1;
        end else if (WE) begin
            write_word(row_of(A), D);
        end else if (RE) begin
            Q <= stored(row_of(A));
        end
    end

endmodule
