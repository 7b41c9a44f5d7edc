// larch-pile conversion sequencer
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic short_in,
    input  logic gain13_in,
    output logic src_hi,
    output logic src_lo,
    output logic rst_int,
    output logic win,
    output logic sel_ref,
    output logic sel_in,
    output logic frame,
    output logic gain13_q,
    output logic short_q
);

    // pins as the flip-flops see them
    logic clock;
    logic reset_n;
    logic short_pin;
    logic gain13_pin;

`ifdef SYNTHESIS
    assign clock = clk;
    assign reset_n = rst_n;
    assign short_pin = short_in;
    assign gain13_pin = gain13_in;
`else
    // Hold each pin through x in simulation. The analog-to-digital bridge of the co-simulation
    // reports x while an edge crosses its threshold band, and a 0-x-1 clock edge would
    // otherwise clock every flip-flop twice.
    always_comb if (clk === 1'b0 || clk === 1'b1) clock = clk;
    always_comb if (rst_n === 1'b0 || rst_n === 1'b1) reset_n = rst_n;
    always_comb if (short_in === 1'b0 || short_in === 1'b1) short_pin = short_in;
    always_comb if (gain13_in === 1'b0 || gain13_in === 1'b1) gain13_pin = gain13_in;
`endif

    localparam int RESET_CLOCKS = 2;
    localparam int GROUP_NORMAL = 12;
    localparam int GROUP_SHORT = 2;
    localparam int DISCHARGE_NORMAL = 32;
    localparam int DISCHARGE_SHORT = 9;

    localparam logic [1:0] SLOT_OFFSET = 2'd0;
    localparam logic [1:0] SLOT_REFERENCE = 2'd1;
    localparam logic [1:0] SLOT_INPUT = 2'd2;

    // current clock within the slot and the slot within the cycle
    logic       running;
    logic [6:0] count;
    logic [1:0] slot;
    logic       rst_hold;
    logic       rst_end;

    // successor of the current clock
    logic       next_start;
    logic       next_short;
    logic [6:0] next_count;
    logic [1:0] next_slot;
    logic [6:0] last_clock;

    // A cycle starts on the first edge after reset and after the last clock of the input slot.
    // The slot length of a new cycle comes from the pin, which short_q takes on that same edge.
    always_comb begin
        last_clock = short_q ? 7'(RESET_CLOCKS + 4 * GROUP_SHORT + 1 + DISCHARGE_SHORT - 1)
                             : 7'(RESET_CLOCKS + 4 * GROUP_NORMAL + 1 + DISCHARGE_NORMAL - 1);
        next_start = !running || (slot == SLOT_INPUT && count == last_clock);
        next_short = next_start ? short_pin : short_q;
        if (next_start) begin
            next_count = '0;
            next_slot = SLOT_OFFSET;
        end else if (count == last_clock) begin
            next_count = '0;
            next_slot = slot + 2'd1;
        end else begin
            next_count = count + 7'd1;
            next_slot = slot;
        end
    end

    // clock types within a slot
    // The last group has one clock more, because the change from "-" to "+" leaves out one
    // rising-edge transfer; this way half the transfers come on each edge.
    function automatic logic is_plus(input logic [6:0] index, input logic short_mode);
        logic [6:0] group;
        group = short_mode ? 7'(GROUP_SHORT) : 7'(GROUP_NORMAL);
        return index < 7'(RESET_CLOCKS) + group
            || (index >= 7'(RESET_CLOCKS) + 3 * group && index < 7'(RESET_CLOCKS) + 4 * group + 1);
    endfunction

    function automatic logic is_minus(input logic [6:0] index, input logic short_mode);
        logic [6:0] group;
        group = short_mode ? 7'(GROUP_SHORT) : 7'(GROUP_NORMAL);
        return index >= 7'(RESET_CLOCKS) + group && index < 7'(RESET_CLOCKS) + 3 * group;
    endfunction

    function automatic logic is_discharge(input logic [6:0] index, input logic short_mode);
        logic [6:0] group;
        group = short_mode ? 7'(GROUP_SHORT) : 7'(GROUP_NORMAL);
        return index >= 7'(RESET_CLOCKS) + 4 * group + 1;
    endfunction

    // rising-edge state and controls
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            count <= '0;
            slot <= SLOT_OFFSET;
            rst_hold <= 1'b1;
            src_lo <= 1'b0;
            win <= 1'b0;
            sel_ref <= 1'b0;
            sel_in <= 1'b0;
            frame <= 1'b0;
            gain13_q <= 1'b0;
            short_q <= 1'b0;
        end else begin
            running <= 1'b1;
            count <= next_count;
            slot <= next_slot;
            rst_hold <= next_count < 7'(RESET_CLOCKS);
            src_lo <= is_minus(next_count, next_short);
            win <= is_discharge(next_count, next_short);
            sel_ref <= next_slot == SLOT_REFERENCE;
            sel_in <= next_slot == SLOT_INPUT;
            frame <= next_slot == SLOT_OFFSET;
            if (next_start) begin
                gain13_q <= gain13_pin;
                short_q <= short_pin;
            end
        end
    end

    // Register the next clock's high-half controls on the falling edge. src_hi stays low in
    // the first clock after reset, because the release can fall on either side of that edge.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            src_hi <= 1'b0;
            rst_end <= 1'b0;
        end else begin
            src_hi <= running && is_plus(next_count, short_q);
            rst_end <= running && count == 7'(RESET_CLOCKS - 1);
        end
    end

    // Release the integrator reset in mid-clock. Only one input of this gate moves at any edge,
    // so it cannot glitch. The integrator stays in reset while RST_N is low.
    assign rst_int = rst_hold && !rst_end;

endmodule
