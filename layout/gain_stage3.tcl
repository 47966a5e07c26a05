drc off
snap internal
source lib.tcl
source core.tcl
source cmfb.tcl
source string.tcl
source stage.tcl

# the sizes of cells/gain_stage3.spice (with degen_string3.spice and cmfb_amp3.spice) as drawn
set sizes {
  top_cell gain_stage3 core_cell gs3_core cmfb_cell gs3_cmfb string_cell gs3_string
  tail_w 6 tail_l 4 tail_nf 18 tail_rows {T M B}
  pair_pieces {1 6 12 6 1}
  load_l 88 rail_gap {72 92} neutral 0
  out_w 2
  out_x {134.0 128.0} out_bands {0.55 1.35 2.45 3.25 7.55 8.35 9.4 10.2}
  pmos_x 166 pmos_straps {180 200} pmos_bus {0.0 0.8 2.65 3.45}
  pmos_nf 10 m5_nf 10 m6 {6 4 4} mt1 {1.2 4}
  sense {0.5 27.5} sense_c 2.8
  piece_w 3 linner 6.430
  segs {
    {15 7.190} {14 0.855} {13 0.995} {12 1.150} {11 1.330} {10 1.535} {9 1.760} {8 2.020}
    {7 2.320} {6 2.645} {5 3.035} {4 3.440} {3 3.940} {2 4.520} {1 5.125}
  }
  switches {
    {15 7 10.57} {14 6 10.50} {13 6 9.17} {12 5 9.40} {11 4 10.25} {10 4 9.01} {9 3 10.33}
    {8 3 9.00} {7 2 12.00} {6 2 10.50} {5 2 9.50} {4 2 8.00} {3 1 14.00} {2 1 13.00} {1 1 11.00}
  }
  gates {
    {15 s15} {14 s14} {13 s13} {12 s12} {11 s11} {10 s10} {9 s9} {8 s8}
    {7 s7} {6 s6} {5 s5} {4 s4} {3 s3} {2 s2} {1 s1}
  }
  string_y 82.07
}

draw_stage
select top cell
gds write ../build/layout/gain_stage3.raw.gds
quit -noprompt
