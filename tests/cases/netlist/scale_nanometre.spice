* ----------------------------------------------------------------------------
* scale_nanometre.spice    models with a scale of one nanometre
* ----------------------------------------------------------------------------

.option scale=1n
