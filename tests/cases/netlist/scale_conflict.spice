* ----------------------------------------------------------------------------
* scale_conflict.spice    models that include a second scale option
* ----------------------------------------------------------------------------

.option scale=1.0u
.include "scale_nanometre.spice"
