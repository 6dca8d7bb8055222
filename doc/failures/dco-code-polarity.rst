DCO code polarity
=================

What failed
-----------
The first netlist switched the band and fine capacitors to VSS through NMOS switches. A set code bit
turned its switch on and added capacitance, so a higher BAND or FINE code gave a lower frequency. The
interface requires the opposite.

Cause
-----
An NMOS switch conducts while its gate is high.

Fix
---
The switches are PMOS devices to VDD, which conduct while the code bit is low. A higher code now
removes capacitance and raises the frequency, with no inverter added on any code line.
