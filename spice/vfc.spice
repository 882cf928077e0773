* Voltage-to-frequency converter, top level

.subckt vfc VDD VSS VINP VINN IREF VREF EN RANGE FOUT

* BLOCKS
xbias VDD VSS IREF VBN VBNC VBP VBPC EN RANGE SLOW FAST VBPCF VBPCS vfc_bias
xgm VDD VSS VINP VINN IOUTP IOUTN VCM VBN VBNC VBP VBPCF VBPCS SLOW vfc_gm
xrelax VDD VSS IOUTP IOUTN VCM VBN VBNC VBP VBPC Q QB EN VC1 VC2 FAST vfc_relax
xcomp1 VDD VSS VC1 VREF VBN S vfc_comp
xcomp2 VDD VSS VC2 VREF VBN R vfc_comp
xlatch VDD VSS S R EN Q QB FOUT vfc_latch

* INTER-BLOCK WIRE LOAD
cw_vbn VBN VSS 10f
cw_vbnc VBNC VSS 10f
cw_vbp VBP VSS 10f
cw_vbpc VBPC VSS 10f
cw_vbpcf VBPCF VSS 10f
cw_vbpcs VBPCS VSS 10f
cw_ioutp IOUTP VSS 10f
cw_ioutn IOUTN VSS 10f
cw_vcm VCM VSS 10f
cw_vc1 VC1 VSS 10f
cw_vc2 VC2 VSS 10f
cw_vref VREF VSS 10f
cw_s S VSS 10f
cw_r R VSS 10f
cw_q Q VSS 10f
cw_qb QB VSS 10f
cw_en EN VSS 10f
cw_slow SLOW VSS 10f
cw_fast FAST VSS 10f

.ends vfc
