drc off
snap internal
source lib.tcl
source core.tcl
source cmfb.tcl
source string.tcl
source stage.tcl

# the sizes of cells/gain_stage.spice (with degen_string.spice and cmfb_amp.spice) as drawn
set sizes {
  top_cell gain_stage core_cell gs_core cmfb_cell gs_cmfb string_cell gs_string
  tail_w 6.75 tail_l 12 tail_nf 10 tail_rows {T B T B M B T B T}
  pair_pieces {1 12 26 12 1}
  load_l 38.5 rail_gap {} neutral 1
  out_w 5
  pmos_x 63 pmos_straps {78 100 122 140 180 200} pmos_bus {0.15 1.35 2.55 3.75}
  pmos_nf 32 m5_nf 20 m6 {6.75 12 10} mt1 {1.35 12}
  sense {1 29} sense_c 4
  piece_w 5 linner 3.925
  segs {
    {15 4.300} {14 0.515} {13 0.600} {12 0.705} {11 0.825} {10 0.960} {9 1.110} {8 1.280}
    {7 1.470} {6 1.680} {5 1.925} {4 2.195} {3 2.500} {2 2.850} {1 3.250}
  }
  switches {
    {15 22 10.09} {14 19 10.00} {13 16 10.25} {12 14 10.14} {11 12 10.25} {10 11 9.73} {9 9 10.44}
    {8 8 10.25} {7 7 10.29} {6 6 10.50} {5 6 9.33} {4 5 9.80} {3 4 10.75} {2 4 9.50} {1 3 11.33}
  }
  gates {
    {15 s15}
    {14 s14}
    {13 s13}
    {12 s12}
    {11 s11}
    {10 s10}
    {9 s9}
    {8 s8}
    {7 s7}
    {6 s6}
    {5 s5}
    {4 s4}
    {3 s3}
    {2 s2}
    {1 s1}
  }
  string_y 82.07
}

draw_stage
select top cell
gds write ../build/layout/gain_stage.raw.gds
quit -noprompt
