Slow start behind the bias filter of A1
=======================================

Once the filter RF, CF fed the bias of A1, the startup bench settled in
14.5 us at tt, with a plateau near 3 uA for the first 6 us after enable. A1
had almost no output sink current until NBF charged through RF, so its output
stage held PG high and the core ran at a fraction of its current. A switch
MSF across RF, driven by the start-up node SU, now charges NBF while the core
is still off and opens once the core pulls SU low. Settling is 8.8 us at tt.
