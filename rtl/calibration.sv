// Trim search for the thirty time comparators, one five-step SAR each.
module calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:1] d,
    output logic [3:0]  ref_level,
    output logic        cal_rise,
    output logic        cal_fall,
    output logic [74:0] trim_rise,
    output logic [74:0] trim_fall,
    output logic        busy,
    output logic        done
);

    localparam logic [4:0] MIDSCALE = 5'd16;
    localparam logic [3:0] FIRST_READ = 4'd6;  // d sampled 4 cycles after the trim, plus the synchronizer
    localparam logic [3:0] LAST_READ = 4'd8;
    localparam logic [3:0] TOP_LEVEL = 4'd15;

    logic       gated_clk;
    logic       enable;
    logic       enable_latched;
    logic [1:0] reset_sync;
    logic       reset_done;
    logic       start_last;
    logic       d_selected;
    logic [1:0] d_sync;
    logic [3:0] step_cycle;
    logic [1:0] ones;
    logic [4:0] mask;                          // bit under test, zero while the result is stored
    logic [4:0] code;

    logic       start_edge;
    logic       decide;
    logic       keep;
    logic [4:0] write_code;
    logic       store;
    logic       last_comparator;

    // CLOCK GATE
    // The enable is held in a latch that is open only while clk is low, so
    // gated_clk never carries a glitch. Every register, the reset
    // synchronizer included, runs on gated_clk, so only the gate sees clk idle.
    assign enable = busy | ~reset_done | (start != start_last);

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

    // RESET SYNCHRONIZER
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_done = reset_sync[1];

    // START EDGE
    // start reaches the gate's latch without a synchronizer, so it must come
    // from a register on clk. Reset leaves start_last at 1, so a start held
    // high through reset is not taken as a rising edge.
    always_ff @(posedge gated_clk or negedge reset_done)
        if (!reset_done)
            start_last <= 1'b1;
        else
            start_last <= start;

    assign start_edge = start & ~start_last & ~busy;

    // COMPARATOR OUTPUT SYNCHRONIZER
    assign d_selected = (ref_level == 4'd0) ? 1'b0 : d[ref_level];

    always_ff @(posedge gated_clk or negedge reset_done)
        if (!reset_done)
            d_sync <= 2'b00;
        else
            d_sync <= {d_sync[0], d_selected};

    // SAR DECISION
    // The trims follow code one cycle later, so the reads start one cycle
    // after the settling time.
    assign decide = busy & (step_cycle == LAST_READ);
    assign keep = ones[1] | (ones[0] & d_sync[1]);
    assign write_code = (keep ? code : code & ~mask) | (mask >> 1);
    assign store = busy & (mask == 5'd0);
    assign last_comparator = cal_fall & (ref_level == TOP_LEVEL);

    // SEQUENCE
    always_ff @(posedge gated_clk or negedge reset_done)
        if (!reset_done) begin
            busy <= 1'b0;
            done <= 1'b0;
            ref_level <= 4'd0;
            cal_rise <= 1'b0;
            cal_fall <= 1'b0;
            step_cycle <= 4'd0;
            ones <= 2'd0;
            mask <= 5'd0;
            code <= MIDSCALE;
        end else if (start_edge | (store & ~last_comparator)) begin
            busy <= 1'b1;
            done <= 1'b0;
            if (start_edge) begin
                ref_level <= 4'd1;
                cal_rise <= 1'b1;
                cal_fall <= 1'b0;
            end else if (ref_level == TOP_LEVEL) begin
                ref_level <= 4'd1;
                cal_rise <= 1'b0;
                cal_fall <= 1'b1;
            end else begin
                ref_level <= ref_level + 4'd1;
            end
            step_cycle <= 4'd0;
            ones <= 2'd0;
            mask <= 5'b10000;
            code <= MIDSCALE;
        end else if (store) begin
            busy <= 1'b0;
            done <= 1'b1;
            ref_level <= 4'd0;
            cal_rise <= 1'b0;
            cal_fall <= 1'b0;
        end else if (decide) begin
            step_cycle <= 4'd0;
            ones <= 2'd0;
            mask <= mask >> 1;
            code <= write_code;
        end else if (busy) begin
            step_cycle <= step_cycle + 4'd1;
            if (step_cycle >= FIRST_READ)
                ones <= ones + {1'b0, d_sync[1]};
        end

    // TRIM REGISTERS
    always_ff @(posedge gated_clk or negedge reset_done)
        if (!reset_done) begin
            for (int k = 1; k <= 15; k++) begin
                trim_rise[5*k-1 -: 5] <= MIDSCALE;
                trim_fall[5*k-1 -: 5] <= MIDSCALE;
            end
        end else if (busy) begin
            for (int k = 1; k <= 15; k++) begin
                if (cal_rise & (ref_level == k))
                    trim_rise[5*k-1 -: 5] <= code;
                if (cal_fall & (ref_level == k))
                    trim_fall[5*k-1 -: 5] <= code;
            end
        end

endmodule
