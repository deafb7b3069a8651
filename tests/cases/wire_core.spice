* core, extracted by Magic
.subckt core vdd vss outp outn
Cw0 outp vss 20f
Cw1 outp gatep 5f
Cw2 outp tail 6f
Cw3 outn outp 5f
Cw4 outn vss 22f
Cw5 outn gaten 4f
Cw6 gatep vss 16f
Cw7 outp dgatep 3f
Cw8 dgatep vss 18f
Cw9 outn dgaten 0.05f
Cw10 dgaten dgatep 5f
Cw11 outp dgaten 0.2f
.ends core
