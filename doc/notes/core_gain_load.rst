Core gain row on the drawn cells alone
======================================

The first core_gain deck loaded the preamp with two bethall_cdac instances,
as the drift bench does. The cdac has no layout, and signoff failed the row
("bethall_cdac has no layout yet; met on the schematic"). The deck also set
its own temperature with "option temp", which signoff refused at the slow
and fast corners.

The DAC load in track is now a 4.87 pF capacitor on each output, its 512
MIM units of 9.5 fF, which the DC gain does not depend on. The row runs at
27 C through its "at" key.
