"""The drive chains, bridge and chopper as the front-end benches instantiate them.

supply_shift, front_end_supply and rail each wrap these lines in a subcircuit of their
own, with the rail and VCMI as the bench needs them.
"""

CHAINS = """\
rdrv drv_s drv 1k
rdrv_b drv_b_s drv_b 1k
rref ref_s ref 1k
rref_b ref_b_s ref_b 1k
xdrive_p VDD 0 {rail} drv drv_o drive
xdrive_n VDD 0 {rail} drv_b drvb_o drive
xref_p VDD 0 {rail} ref ref_o drive
xref_n VDD 0 {rail} ref_b refb_o drive
xbridge drv_o drvb_o VCMI cp_p cp_n bridge
xchopper VDD 0 cp_p cp_n VG_P VG_N ref_o refb_o chopper

* wire loads as in the modulator
cw_drv_o drv_o 0 30f
cw_drvb_o drvb_o 0 30f
cw_ref_o ref_o 0 60f
cw_refb_o refb_o 0 60f
cw_cp_p cp_p 0 20f
cw_cp_n cp_n 0 20f
cw_vcmi VCMI 0 50f
cw_vdrv {rail} 0 200f"""


def chains(rail):
    """The chains on the rail net `rail`, through 1 kohm from drv_s, drv_b_s, ref_s and
    ref_b_s, into the chopper's outputs VG_P and VG_N."""
    if not rail or any(character.isspace() for character in rail):
        raise ValueError(f"rail net {rail!r} must be one word")
    return CHAINS.format(rail=rail)
