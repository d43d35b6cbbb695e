netlist that includes a model file from the kit
.include "kit/models.sp"
.lib kit/models.lib hbt_typ
xq1 c b e 0 npn13G2 Nx=1
.end
