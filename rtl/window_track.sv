// Window search on one deskew line, one step

`timescale 1ns / 1ps

module window_track
  import ashwire_pkg::*;
(
  input  line_st_t   st_i,
  input  logic       clear_i,
  input  logic       step_i,
  input  logic [6:0] code_i,
  input  logic [SweepErrW-1:0] err_i,
  input  logic       finish_i,
  input  logic [6:0] min_width_i,
  input  logic [6:0] hi_i,
  input  logic [6:0] trel_i,
  output line_st_t   st_o,
  output logic       fin_o,
  output logic       umeas_o,
  output logic [7:0] ui2_o
);

  logic       pass;        // no error at code_i
  logic [6:0] start;       // first code of the run that holds code_i
  logic [7:0] len;         // its length up to code_i
  logic       newly_qual;  // it reaches min_width codes at code_i
  logic [6:0] b;           // last code of a run that a failing code_i closes
  logic [7:0] c2, mlo2;    // the window [run_a, b]
  logic [7:0] mhi2;        // the pending window's upper middle
  logic       up;          // the window [run_a, b]: its upper edge is the more open one
  logic [7:0] rmid2;       // doubled middle of the failing region that a qualifying run ends

  assign pass       = (err_i == '0);
  assign start      = st_i.in_run ? st_i.run_a : code_i;
  assign len        = {1'b0, code_i} - {1'b0, start} + 8'd1;
  assign newly_qual = pass && !(st_i.in_run && st_i.qual) && (len >= {1'b0, min_width_i});
  assign b          = code_i - 7'd1;
  assign c2         = {1'b0, st_i.run_a} + {1'b0, b};
  assign mlo2       = st_i.have_last ? ({1'b0, st_i.last_end} + {1'b0, st_i.run_a})
                                     : ({1'b0, st_i.run_a} - 8'd1);
  assign mhi2       = {1'b0, st_i.pb} + (finish_i ? ({1'b0, hi_i} + 8'd1) : {1'b0, start});
  assign up         = err_i < st_i.ecnt;   // code_i closes the run; ecnt: the code before run_a
  assign rmid2      = {1'b0, st_i.last_end} + {1'b0, start};
  assign ui2_o      = rmid2 - st_i.rm2;

  always_comb begin
    st_o    = st_i;
    fin_o   = 1'b0;
    umeas_o = 1'b0;
    if (clear_i) begin
      st_o.in_run    = 1'b0;
      st_o.qual      = 1'b0;
      st_o.ecnt      = '0;
      st_o.have_last = 1'b0;
      st_o.pend      = 1'b0;
      st_o.fv        = 1'b0;
      st_o.hv        = 1'b0;
      st_o.lcut      = 1'b0;
      st_o.ef        = '0;
      st_o.rv        = 1'b0;
      st_o.ronly     = 1'b0;
      st_o.ab        = 1'b0;
    end else if (step_i) begin
      if (pass) begin
        st_o.in_run = 1'b1;
        st_o.run_a  = start;
        if (newly_qual) begin
          st_o.qual = 1'b1;
          // a qualifying run starts: the pending window's following region ends before it
          if (st_i.pend) begin
            st_o.fv    = 1'b1;
            st_o.fc2   = st_i.pc2;
            st_o.fup   = st_i.pup;
            st_o.fmlo2 = st_i.pmlo2;
            st_o.fmhi2 = mhi2;
            st_o.pend  = 1'b0;
            fin_o      = 1'b1;
          end
          // keep the first complete failing region; the next one measures the UI
          if (st_i.have_last) begin
            if (!st_i.rv) begin
              st_o.rv    = 1'b1;
              st_o.rcut  = st_i.lcut;
              st_o.rm2   = rmid2;
              st_o.rup   = st_i.ef < st_i.ecnt;
              st_o.ronly = 1'b1;
            end else if (st_i.ronly) begin
              st_o.ronly = 1'b0;
              umeas_o    = 1'b1;
            end
          end
        end
      end else begin
        st_o.ecnt = err_i;   // this failing code's count (up compares it with st_i.ecnt)
        if (st_i.in_run) begin
          st_o.in_run = 1'b0;
          st_o.qual   = 1'b0;
          if (st_i.qual) begin
            // a qualifying run [run_a, b] ends; complete unless it started at the span's first code
            if (st_i.run_a != 7'd0) begin
              st_o.pend  = 1'b1;
              st_o.pb    = b;
              st_o.pc2   = c2;
              st_o.pup   = up;
              st_o.pmlo2 = mlo2;
              if (st_i.run_a <= trel_i && trel_i <= b) begin
                st_o.hv = 1'b1;
                st_o.hc = win_code(c2, up);
              end
            end
            st_o.have_last = 1'b1;
            st_o.last_end  = b;
            st_o.ef        = err_i;
            if (!st_i.have_last) st_o.lcut = (st_i.run_a == 7'd0);
          end
        end
      end
    end else if (finish_i) begin
      if (st_i.in_run && st_i.qual && st_i.rv && st_i.ronly) st_o.ab = 1'b1;
      if (st_i.pend) begin
        st_o.fv    = 1'b1;
        st_o.fc2   = st_i.pc2;
        st_o.fup   = st_i.pup;
        st_o.fmlo2 = st_i.pmlo2;
        st_o.fmhi2 = mhi2;
        fin_o      = 1'b1;
      end
      st_o.in_run = 1'b0;
      st_o.qual   = 1'b0;
      st_o.pend   = 1'b0;
    end
  end

endmodule
