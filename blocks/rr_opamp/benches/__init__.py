"""rr_opamp benches."""

# The kit's models at tt and 27 C, as signoff sets them at the corner tt.
TT_MODELS = (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", ".lib cornerHBT.lib hbt_typ", ".temp 27")
