// We re-centre the LC tank by comparing the detector level held at two codes four apart,
// c-2 and c+2, around a centre c that starts at 16 after reset or a rising edge of wake,
// however short the pulse. The comparator judges each pair in both input orders, so c
// moves two codes toward the larger level only when both orders agree, and the search
// ends at c when they disagree.
// A move that would undo the one before ends it at the odd code between the two centres,
// and eight steps end it in any case, after which the code is held and done is raised.
// The detector is nulled with det_null high for the first three of the nine settling
// clocks, and det_set is high for the other six at code 16 and in the two compare clocks
// of every step, while the detector sets its level on the tone and the holds are isolated.

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       cmp_out,
    input  logic       mode_lo,
    output logic [4:0] code,
    output logic       det_en,
    output logic       det_null,
    output logic       det_set,
    output logic       smp1,
    output logic       smp2,
    output logic       swap,
    output logic       cmp_en,
    output logic       lo_n,
    output logic       done
);

    localparam logic [4:0] START_CODE  = 5'd16;
    localparam logic [4:0] LOW_CLAMP   = 5'd2;
    localparam logic [4:0] HIGH_CLAMP  = 5'd29;
    localparam logic [3:0] NULL_CLOCKS = 4'd3;
    localparam logic [3:0] WAIT_CLOCKS = 4'd9;
    localparam logic [3:0] MAX_STEPS   = 4'd8;

    typedef enum logic [2:0] {
        SETTLE,
        TRACK_LOW,
        TRACK_HIGH,
        COMPARE_DIRECT,
        COMPARE_SWAPPED,
        FINISHED
    } state_t;

    state_t     state;
    logic [3:0] wait_count;
    logic [3:0] step_count;
    logic [4:0] centre;
    logic [4:0] previous;
    logic       moved;
    logic       direct_high;

    // wake capture, synchronizer and edge detect
    logic       wake_seen;
    logic       wake_clear;
    logic [2:0] wake_sync;
    logic       wake_start;

    // A wake pulse shorter than a clock can fall between two edges, so its
    // rising edge sets wake_seen asynchronously. The start pulse clears it,
    // and an edge that arrives during that clock is served by the search
    // that starts at the next one.
    assign wake_clear = ~rst_n | wake_start;

    always_ff @(posedge wake or posedge wake_clear) begin
        if (wake_clear) wake_seen <= 1'b0;
        else            wake_seen <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) wake_sync <= 3'b000;
        else        wake_sync <= {wake_sync[1:0], wake_seen};
    end

    assign wake_start = wake_sync[1] & ~wake_sync[2];

    // step decision
    logic       high_larger;
    logic       low_larger;
    logic       reverses;
    logic [4:0] target;
    logic [5:0] centre_sum;
    logic [4:0] midpoint;

    always_comb begin
        high_larger = direct_high & ~cmp_out;
        low_larger  = ~direct_high & cmp_out;

        if (high_larger)
            target = (centre >= HIGH_CLAMP - 5'd2) ? HIGH_CLAMP : centre + 5'd2;
        else
            target = (centre <= LOW_CLAMP + 5'd2) ? LOW_CLAMP : centre - 5'd2;

        reverses = moved & ((high_larger & (previous > centre)) | (low_larger & (previous < centre)));
    end

    assign centre_sum = {1'b0, previous} + {1'b0, centre};
    assign midpoint   = centre_sum[5:1];

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SETTLE;
            wait_count  <= 4'd0;
            step_count  <= 4'd0;
            centre      <= START_CODE;
            previous    <= START_CODE;
            moved       <= 1'b0;
            direct_high <= 1'b0;
            code        <= START_CODE;
            det_en      <= 1'b0;
            det_null    <= 1'b0;
            det_set     <= 1'b0;
            smp1        <= 1'b0;
            smp2        <= 1'b0;
            swap        <= 1'b0;
            cmp_en      <= 1'b0;
            done        <= 1'b0;
        end else if (wake_start) begin
            // wait_count starts at 1 here because det_en is already on for the first wait clock
            state       <= SETTLE;
            wait_count  <= 4'd1;
            step_count  <= 4'd0;
            centre      <= START_CODE;
            previous    <= START_CODE;
            moved       <= 1'b0;
            direct_high <= 1'b0;
            code        <= START_CODE;
            det_en      <= 1'b1;
            det_null    <= 1'b1;
            det_set     <= 1'b0;
            smp1        <= 1'b0;
            smp2        <= 1'b0;
            swap        <= 1'b0;
            cmp_en      <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    det_en <= 1'b1;
                    if (wait_count == WAIT_CLOCKS) begin
                        state    <= TRACK_LOW;
                        code     <= centre - 5'd2;
                        det_null <= 1'b0;
                        det_set  <= 1'b0;
                        smp1     <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 4'd1;
                        det_null   <= (wait_count + 4'd1 <= NULL_CLOCKS);
                        det_set    <= (wait_count + 4'd1 > NULL_CLOCKS);
                    end
                end

                TRACK_LOW: begin
                    state <= TRACK_HIGH;
                    code  <= centre + 5'd2;
                    smp1  <= 1'b0;
                    smp2  <= 1'b1;
                end

                TRACK_HIGH: begin
                    state   <= COMPARE_DIRECT;
                    smp2    <= 1'b0;
                    swap    <= 1'b0;
                    cmp_en  <= 1'b1;
                    det_set <= 1'b1;
                end

                COMPARE_DIRECT: begin
                    state       <= COMPARE_SWAPPED;
                    direct_high <= cmp_out;
                    swap        <= 1'b1;
                end

                COMPARE_SWAPPED: begin
                    swap       <= 1'b0;
                    cmp_en     <= 1'b0;
                    det_set    <= 1'b0;
                    step_count <= step_count + 4'd1;

                    if (!(high_larger | low_larger)) begin
                        state  <= FINISHED;
                        code   <= centre;
                        det_en <= 1'b0;
                        done   <= 1'b1;
                    end else if (reverses) begin
                        state  <= FINISHED;
                        code   <= midpoint;
                        det_en <= 1'b0;
                        done   <= 1'b1;
                    end else if (step_count == MAX_STEPS - 4'd1) begin
                        state  <= FINISHED;
                        centre <= target;
                        code   <= target;
                        det_en <= 1'b0;
                        done   <= 1'b1;
                    end else begin
                        state    <= TRACK_LOW;
                        previous <= centre;
                        centre   <= target;
                        moved    <= 1'b1;
                        code     <= target - 5'd2;
                        smp1     <= 1'b1;
                    end
                end

                default: begin
                    state    <= FINISHED;
                    det_en   <= 1'b0;
                    det_null <= 1'b0;
                    det_set  <= 1'b0;
                    smp1   <= 1'b0;
                    smp2   <= 1'b0;
                    swap   <= 1'b0;
                    cmp_en <= 1'b0;
                    done   <= 1'b1;
                end
            endcase
        end
    end

    assign lo_n = ~(done & mode_lo);

endmodule
