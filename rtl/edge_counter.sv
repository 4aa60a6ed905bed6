// edge_counter counts the selected pixel's ring (the self-test line tap) through a divide-by-4 toggle
// prescaler while a window of WINDOW_CYCLES clk cycles is open, and holds the count with done. Each
// start clears the ring side's gate synchroniser and counter, opens the window, and waits until the
// ring side's view of the gate, synchronised back to clk, has risen and fallen again. If that has not
// happened by the window plus three prescaled periods of the slowest ring (SLOWEST_RING_CYCLES clk
// cycles a ring period) plus the clk side's synchroniser, done rises with stopped and a zero count.
`timescale 1ns / 1fs

module edge_counter #(
    parameter int WINDOW_CYCLES = 1000,
    parameter int SLOWEST_RING_CYCLES = 10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        tap,
    output logic [15:0] count,
    output logic        done,
    output logic        stopped
);

    localparam int PRESCALE = 4;
    localparam int CLEAR_CYCLES = 2;
    localparam int TIMEOUT_CYCLES = WINDOW_CYCLES + 3 * PRESCALE * SLOWEST_RING_CYCLES + 4;
    localparam int TIMER_BITS = $clog2(TIMEOUT_CYCLES + 1);

    if (WINDOW_CYCLES < 2 * PRESCALE * SLOWEST_RING_CYCLES)
        $error("the window must hold two prescaled periods of the slowest ring");

    // resets
    logic clk_rst_n;
    logic ring_rst_n;
    logic quarter_rst_n;
    logic clear;
    logic count_rst_n;
    logic half;
    logic quarter;

    synchroniser clk_reset (.clock(clk), .clear_n(rst_n), .d(1'b1), .q(clk_rst_n));
    synchroniser ring_reset (.clock(tap), .clear_n(rst_n), .d(1'b1), .q(ring_rst_n));
    synchroniser quarter_reset (.clock(quarter), .clear_n(ring_rst_n), .d(1'b1), .q(quarter_rst_n));

    // A start clears the counting side straight from clk, so a stopped ring can't keep its old state.
    // The clear is released one clk period before the gate opens, while each cleared flop's D input
    // equals its cleared value, so its release is safe at any phase of the ring.
    assign count_rst_n = quarter_rst_n & ~clear;

    // prescaler
    always_ff @(posedge tap or negedge ring_rst_n)
        if (!ring_rst_n) half <= 1'b0;
        else half <= ~half;

    always_ff @(posedge half or negedge ring_rst_n)
        if (!ring_rst_n) quarter <= 1'b0;
        else quarter <= ~quarter;

    // counting side
    logic window_open;
    logic gate;
    logic [15:0] ring_count;

    synchroniser gate_synchroniser (.clock(quarter), .clear_n(count_rst_n), .d(window_open), .q(gate));

    always_ff @(posedge quarter or negedge count_rst_n)
        if (!count_rst_n) ring_count <= '0;
        else if (gate && ring_count != 16'hffff) ring_count <= ring_count + 16'd1;

    // clk side
    typedef enum logic [1:0] {IDLE, CLEARING, COUNTING, CLOSING} state_t;

    state_t state;
    logic [TIMER_BITS-1:0] timer;
    logic start_before;
    logic ack;
    logic seen;

    synchroniser ack_synchroniser (.clock(clk), .clear_n(clk_rst_n), .d(gate), .q(ack));

    always_ff @(posedge clk or negedge clk_rst_n)
        if (!clk_rst_n) begin
            state <= IDLE;
            timer <= '0;
            start_before <= 1'b0;
            clear <= 1'b0;
            window_open <= 1'b0;
            seen <= 1'b0;
            count <= '0;
            done <= 1'b0;
            stopped <= 1'b0;
        end else begin
            start_before <= start;

            case (state)
                IDLE:
                    if (start && !start_before) begin
                        state <= CLEARING;
                        timer <= '0;
                        clear <= 1'b1;
                        seen <= 1'b0;
                        count <= '0;
                        done <= 1'b0;
                        stopped <= 1'b0;
                    end

                CLEARING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(CLEAR_CYCLES - 1))
                        clear <= 1'b0;
                    if (timer == TIMER_BITS'(CLEAR_CYCLES)) begin
                        state <= COUNTING;
                        timer <= '0;
                        window_open <= 1'b1;
                    end
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    seen <= seen | ack;
                    if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
                        state <= CLOSING;
                        window_open <= 1'b0;
                    end
                end

                CLOSING: begin
                    timer <= timer + 1'b1;
                    seen <= seen | ack;
                    if (seen && !ack) begin
                        state <= IDLE;
                        count <= ring_count;
                        done <= 1'b1;
                    end else if (timer == TIMER_BITS'(TIMEOUT_CYCLES - 1)) begin
                        state <= IDLE;
                        done <= 1'b1;
                        stopped <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
