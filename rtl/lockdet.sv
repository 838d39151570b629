`timescale 1ps/1ps

module lockdet #(
    parameter int WIDTH = 12,
    parameter int LOCK_CYCLES = 480,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic             refclk,
    input  logic             rst_n,
    input  logic             closed,
    input  logic             track,
    input  logic [WIDTH-1:0] fdiv_count,
    output logic             lock,
    output logic             loss
);

  localparam int QUIET_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

  logic [WIDTH-1:0] ref_count, offset, offset_last;
  logic [QUIET_BITS-1:0] quiet;
  logic [SETTLE_BITS-1:0] settle;
  logic armed, slipped_once, slip;

  // fdiv edges ahead of refclk edges, stepped for good by a cycle slip
  assign offset = fdiv_count - ref_count;
  assign slip = armed && (offset != offset_last);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) ref_count <= '0;
    else ref_count <= ref_count + 1'b1;
  end

  // Outside the closed loop everything clears. While the PFD is held (standby and wake) the state
  // is frozen and no loss can be raised. On release the offset is taken afresh once the dividers
  // have run for a few cycles, and those cycles count towards the quiet time.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      loss         <= 1'b0;
      armed        <= 1'b0;
      slipped_once <= 1'b0;
      quiet        <= '0;
      settle       <= '0;
      offset_last  <= '0;
    end else begin
      loss <= 1'b0;

      if (!closed) begin
        lock         <= 1'b0;
        armed        <= 1'b0;
        slipped_once <= 1'b0;
        quiet        <= '0;
        settle       <= '0;
      end else if (!track) begin
        armed  <= 1'b0;
        settle <= '0;
      end else if (!armed) begin
        if (settle == SETTLE_BITS'(SETTLE_CYCLES)) begin
          armed        <= 1'b1;
          lock         <= 1'b0;
          slipped_once <= 1'b0;
          quiet        <= QUIET_BITS'(SETTLE_CYCLES + 1);
          offset_last  <= offset;
        end else begin
          settle <= settle + 1'b1;
        end
      end else begin
        offset_last <= offset;
        if (slip) begin
          quiet <= '0;
          if (lock) begin
            if (slipped_once) begin
              lock         <= 1'b0;
              loss         <= 1'b1;
              slipped_once <= 1'b0;
            end else begin
              slipped_once <= 1'b1;
            end
          end
        end else if (quiet == QUIET_BITS'(LOCK_CYCLES - 1)) begin
          if (!lock) begin
            lock         <= 1'b1;
            slipped_once <= 1'b0;
          end
        end else begin
          quiet <= quiet + 1'b1;
        end
      end
    end
  end

endmodule
