* bridge: the H-bridge level, one hbleg per output. Each hbleg is one leg at its full width, drawn as fingers
* of the kit's devices (hbleg.sch has the sizes and the per-um figures).
.subckt bridge OUTA OUTB GPA GNA GPB GNB PVDD PGND
xla OUTA GPA GNA PVDD PGND hbleg
xlb OUTB GPB GNB PVDD PGND hbleg
.ends bridge
