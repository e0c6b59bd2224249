// Test-mode sequencer for the PUDEX injection units.
// An 8-bit pattern is shifted in MSB first on TM_SDI while TM_LOAD is high. A rising TM_FIRE
// lowers park, waits a lead-in, then plays one pattern cycle per clock: in cycle k, inj[k] rises
// if bit 7-k is set and stays up through the tail. park rises, inj falls one cycle later while
// the top plates are parked, and busy stays high through a cool-down that lets C_F discharge.

`timescale 1ns / 1ps

module tm_sequencer #(
    parameter int LEAD_CYCLES = 32,    // 3.2 us at 10 MHz
    parameter int TAIL_CYCLES = 50,    // 5 us at 10 MHz
    parameter int COOL_CYCLES = 8192   // 819 us at 10 MHz, seven tau_F at the slow corner
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    input  logic       fire,
    output logic       busy,
    output logic       park,
    output logic [7:0] inj
);

    typedef enum logic [2:0] {IDLE, LEAD, PLAY, TAIL, PARKED, COOL} state_t;

    state_t      state;
    logic [7:0]  pattern;
    logic [2:0]  slot;
    logic [12:0] count;
    logic        fire_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            pattern   <= '0;
            slot      <= '0;
            count     <= '0;
            fire_seen <= 1'b0;
            busy      <= 1'b0;
            park      <= 1'b1;
            inj       <= '0;
        end else begin
            fire_seen <= fire;

            case (state)
                IDLE: begin
                    if (load) begin
                        pattern <= {pattern[6:0], sdi};
                    end else if (fire && !fire_seen) begin
                        state <= LEAD;
                        count <= 13'(LEAD_CYCLES - 1);
                        busy  <= 1'b1;
                        park  <= 1'b0;
                    end
                end

                LEAD: begin
                    if (count == 0) begin
                        inj[0] <= pattern[7];
                        slot   <= 3'd1;
                        state  <= PLAY;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                PLAY: begin
                    inj[slot] <= pattern[3'd7 - slot];
                    slot      <= slot + 1'b1;
                    if (slot == 3'd7) begin
                        state <= TAIL;
                        count <= 13'(TAIL_CYCLES);
                    end
                end

                TAIL: begin
                    if (count == 0) begin
                        park  <= 1'b1;
                        state <= PARKED;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // bottom plates return one cycle after the top plates are parked
                PARKED: begin
                    inj   <= '0;
                    count <= 13'(COOL_CYCLES - 1);
                    state <= COOL;
                end

                COOL: begin
                    if (count == 0) begin
                        busy  <= 1'b0;
                        state <= IDLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
