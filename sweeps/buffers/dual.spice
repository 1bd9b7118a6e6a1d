* @TITLE@
.subckt buffer_dual IN OUT VIN VSS IBIAS

* enabled, with the level shift closed on the buffer itself
xbuffer IN OUT VIN VSS VIN IBIAS FB FB ldo_buffer
.ends buffer_dual
