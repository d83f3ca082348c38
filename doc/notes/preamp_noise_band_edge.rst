Noise integral stopped short of 50 kHz
======================================

The plate's thermal noise over 10 Hz to 50 kHz read 1.149 uVrms against
1.287 uVrms from 4kTR. A decade sweep places its points on the grid
10 Hz x 10^(k/N) and stops at the last point below the stop frequency, so
"dec 10 10 50k" integrated only up to 39.8 kHz.

Both noise runs now use a linear sweep of 5000 points from 10 Hz to 50 kHz,
whose last point is exactly 50 kHz. The plate figure then matches 4kTR to
four digits.
