* nokit lv MOS wrappers with mismatch

.subckt sg13_lv_nmos d g s b
+ w=0.4u l=0.3u ng=1 m=1 mm_ok=1 rfmode=0
.if (rfmode == 0)
    Nnokit_nmos d g s b nokit_nmos_psp
      + w='agauss(w, nokit_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, nokit_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, nokit_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, nokit_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nnokit_nmos d g s b nokit_nmos_psp_rf
      + w='agauss(w, nokit_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, nokit_lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, nokit_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, nokit_lv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.5u l=0.25u ng=1 m=1 mm_ok=1
    Nnokit_pmos d g s b nokit_pmos_psp
      + w='agauss(w, nokit_lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, nokit_lv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, nokit_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, nokit_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends sg13_lv_pmos
