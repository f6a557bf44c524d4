* ----------------------------------------------------------------------------
* tf_core.spice    reference with its start-up, the drawn core
* ----------------------------------------------------------------------------
.include circuits/tf_ref.spice
.include circuits/tf_startup.spice

.subckt tf_core vdd vss en chg chgb vc ibias
xref    vdd vss en chg chgb vc ibias a b c d e tf_ref
xstart  vdd vss en a b c e                    tf_startup
.ends tf_core
