# Spectrum routine of the long records

## Failure

The long-record bench fitted the tone on the unwindowed record and summed eleven whole bins, 1.07 MHz,
around fs/4. 2048-bit segments of 65536-bit model records read 3.15 dB below the whole records with
that routine (four records at 0, 45, 90 and 135 degrees, noise powers averaged, tests of the in-band
routines), and the design review of the drawn core and the model found 3.4 to 5.7 dB on its own
records. One record at one phase was compared with the model run with its input noise, and the
model's record started one cycle late against the transistors', with the ideal loop at a phase
unrelated to either.

## Cause

An unweighted fit lets the shaped noise far outside the band pull the fitted amplitude, and the
fit's error lands in band. One 2048-bit record of a one-bit loop also scatters by about 2 dB with
the input phase, and transistor transients carry no device noise.

## Fix

The sine is fitted to the Hann-windowed record. The noise that the fit takes along the tone, about
two bins and a fifth of the band in a 2048-bit record, is added back from the density beside it,
and the band counts exactly 1 MHz with its edge bins by the share inside. Segments then read
-0.10 dB against the whole records. `make spectrum` runs four input phases a corner and averages
their noise powers, the model runs without its noise, and the model and the ideal loop start at the
transistors' first decided bit and phase.
