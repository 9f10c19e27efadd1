`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int START_WAIT = 80,
    parameter int SETTLE = 6,
    parameter int END_WAIT = 41
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp1,
    input  logic       cmp2,
    output logic [5:0] code1,
    output logic [5:0] code2,
    output logic       cal,
    output logic       park,
    output logic       fast,
    output logic       done,
    output logic       cal_err
);

  typedef enum logic [2:0] {
    START,
    TRIAL,
    VOTE,
    LOAD,
    RELEASE,
    SLOW,
    FINISH
  } state_t;

  state_t state;

  localparam int LONGEST_WAIT = (START_WAIT > SETTLE) ? ((START_WAIT > END_WAIT) ? START_WAIT : END_WAIT)
                                                      : ((SETTLE > END_WAIT) ? SETTLE : END_WAIT);
  localparam int COUNT_BITS = $clog2(LONGEST_WAIT + 1);

  // a wait of zero would compare the count against -1 and never end
  if (START_WAIT < 1 || SETTLE < 1 || END_WAIT < 1) begin : wait_check
    $error("cal_ctrl: every wait must last at least one clock");
  end

  // comparator synchronisers
  logic [1:0] sync1, sync2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
    end else begin
      sync1 <= {sync1[0], cmp1};
      sync2 <= {sync2[0], cmp2};
    end
  end

  logic [COUNT_BITS-1:0] count;
  logic [2:0] bit_index;
  logic [1:0] votes1, votes2;
  logic [1:0] vote_count;
  logic [5:0] below1, below2;

  // a trial code sets its bit on top of the codes known to read unfired
  wire [5:0] mask = 6'd1 << bit_index;
  wire [5:0] trial1 = below1 | mask;
  wire [5:0] trial2 = below2 | mask;

  // a bit is kept when at least two of three votes read unfired
  wire unfired1 = (votes1 + {1'b0, ~sync1[1]}) >= 2'd2;
  wire unfired2 = (votes2 + {1'b0, ~sync2[1]}) >= 2'd2;

  // flip code is one above the highest unfired code
  wire [6:0] flip1 = {1'b0, below1} + 7'd1;
  wire [6:0] flip2 = {1'b0, below2} + 7'd1;
  wire search_err = (below1 == 6'd63) || (below2 == 6'd63) || (flip1 < 7'd15) || (flip2 < 7'd15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START;
      count <= '0;
      bit_index <= 3'd5;
      votes1 <= '0;
      votes2 <= '0;
      vote_count <= '0;
      below1 <= '0;
      below2 <= '0;
      code1 <= 6'd32;
      code2 <= 6'd32;
      cal <= 1'b1;
      park <= 1'b1;
      fast <= 1'b1;
      done <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      case (state)
        START: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(START_WAIT - 1)) begin
            state <= TRIAL;
            count <= '0;
            code1 <= 6'd32;
            code2 <= 6'd32;
          end
        end

        // ladder and comparator settle, then the synchroniser fills
        TRIAL: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(SETTLE - 1)) begin
            state <= VOTE;
            count <= '0;
            votes1 <= '0;
            votes2 <= '0;
            vote_count <= '0;
          end
        end

        VOTE: begin
          votes1 <= votes1 + {1'b0, ~sync1[1]};
          votes2 <= votes2 + {1'b0, ~sync2[1]};
          vote_count <= vote_count + 2'd1;
          if (vote_count == 2'd2) begin
            if (unfired1) below1 <= trial1;
            if (unfired2) below2 <= trial2;
            if (bit_index == 3'd0) begin
              state <= LOAD;
            end else begin
              bit_index <= bit_index - 3'd1;
              code1 <= (unfired1 ? trial1 : below1) | (mask >> 1);
              code2 <= (unfired2 ? trial2 : below2) | (mask >> 1);
              state <= TRIAL;
            end
          end
        end

        // codes clamp at zero
        LOAD: begin
          code1 <= (flip1 > 7'd5) ? 6'(flip1 - 7'd5) : 6'd0;
          code2 <= (flip2 > 7'd15) ? 6'(flip2 - 7'd15) : 6'd0;
          cal_err <= search_err;
          park <= 1'b0;
          count <= '0;
          state <= RELEASE;
        end

        // baseline recovers with the servo still fast
        RELEASE: begin
          count <= count + 1'b1;
          if (count == COUNT_BITS'(END_WAIT - 1)) begin
            fast <= 1'b0;
            state <= SLOW;
          end
        end

        SLOW: begin
          cal <= 1'b0;
          state <= FINISH;
        end

        FINISH: done <= 1'b1;

        default: state <= START;
      endcase
    end
  end

endmodule
