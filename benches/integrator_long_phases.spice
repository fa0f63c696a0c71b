* ---------------------------------------------------------------------------
* integrator_long_phases.spice    Clock with two long phase-2 blocks
* ---------------------------------------------------------------------------

* clk stays low through reset and starts 20 ns after rst_n rises; the
* synchronizer releases the loop on the second falling edge. One normal
* phase 2 follows, then two blocks of a 350 ns phase 2 (starting at b1 and
* b2) and a normal phase 1, so that each final value shows any slow tail.
.param tclk    = 97.65625n
.param tlong   = 350n
.param edge    = 1n
.param release = 200n
.param a0      = {release + 20n}
.param b1      = {a0 + 4*tclk}
.param b2      = {b1 + tlong + tclk}
.param b3      = {b2 + tlong + tclk}

* supply and enable already up at the operating point
.param supply_start = {vdd}
.param tramp        = 1n
.param enable_start = {vdd}
.param ten          = 1n

vclk      clk_src     0  pwl(0 0
+   {a0}                0       {a0+edge}               {vdd}
+   {a0+tclk/2}         {vdd}   {a0+tclk/2+edge}        0
+   {a0+tclk}           0       {a0+tclk+edge}          {vdd}
+   {a0+1.5*tclk}       {vdd}   {a0+1.5*tclk+edge}      0
+   {a0+2*tclk}         0       {a0+2*tclk+edge}        {vdd}
+   {a0+2.5*tclk}       {vdd}   {a0+2.5*tclk+edge}      0
+   {a0+3*tclk}         0       {a0+3*tclk+edge}        {vdd}
+   {a0+3.5*tclk}       {vdd}   {a0+3.5*tclk+edge}      0
+   {b1}                0       {b1+edge}               {vdd}
+   {b1+tlong/2}        {vdd}   {b1+tlong/2+edge}       0
+   {b1+tlong}          0       {b1+tlong+edge}         {vdd}
+   {b1+tlong+tclk/2}   {vdd}   {b1+tlong+tclk/2+edge}  0
+   {b2}                0       {b2+edge}               {vdd}
+   {b2+tlong/2}        {vdd}   {b2+tlong/2+edge}       0
+   {b2+tlong}          0       {b2+tlong+edge}         {vdd}
+   {b2+tlong+tclk/2}   {vdd}   {b2+tlong+tclk/2+edge}  0
+   {b3}                0       {b3+edge}               {vdd})
vrst      rst_src     0  pwl(0 0 {release} 0 {release+edge} {vdd})
