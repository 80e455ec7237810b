* nosphase analog core: bridge, chopper, two integrators, comparator
.subckt modulator VDD VSS IBIAS DRV DRV_B REF REF_B CMP_CLK CMFB_P1 CMFB_P2 INT_RST CMP

* drive and chopper phases
xdrive_p VDD VSS vdrv DRV drv_o drive
xdrive_n VDD VSS vdrv DRV_B drvb_o drive
xref_p VDD VSS vdrv REF ref_o drive
xref_n VDD VSS vdrv REF_B refb_o drive

* sensor
xbridge drv_o drvb_o vcmi cp_p cp_n bridge
xchopper VDD VSS cp_p cp_n vg_p vg_n ref_o refb_o chopper

* bias and references
xbias VDD VSS IBIAS ib1 ib2 vcm2 bias
xrail VDD VSS IBIAS vdrv vcmi rail

* loop filter; the break pins of integ1 are joined here
xinteg1 VDD VSS ib1 vcmi vg_p vg_n int_p int_n int_p int_n cm_ctrl cm_ctrl buf_p buf_n CMFB_P1 CMFB_P2 INT_RST integ1
xinteg2 VDD VSS ib2 vcm2 buf_p buf_n out2_p out2_n INT_RST integ2
xcomparator VDD VSS CMP_CLK out2_p out2_n CMP comparator

* estimated wire loads
cw_drv_o drv_o VSS 30f
cw_drvb_o drvb_o VSS 30f
cw_ref_o ref_o VSS 60f
cw_refb_o refb_o VSS 60f
cw_cp_p cp_p VSS 20f
cw_cp_n cp_n VSS 20f
cw_vg_p vg_p VSS 30f
cw_vg_n vg_n VSS 30f
cw_buf_p buf_p VSS 20f
cw_buf_n buf_n VSS 20f
cw_out2_p out2_p VSS 15f
cw_out2_n out2_n VSS 15f
cw_vcmi vcmi VSS 50f
cw_vdrv vdrv VSS 200f
.ends modulator
