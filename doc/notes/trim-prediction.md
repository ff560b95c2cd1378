# Trim search landing off the target

## Failure

The first notch run at the typical corner chose code 79, 1.9% above fs/4, although codes near 85 resonate within 0.1%.

## Cause

The coarse sweep predicted the code from a straight line through 1/f^2, as for an LC tank. The gm-C resonator has a bank on each node, so w0 = sqrt(gf gr / (C1 C2)) = gm / C, and it is 1/f that grows in equal steps with the code. The curvature of 1/f^2 placed the prediction six codes low, outside the fine sweep of five codes.

## Fix

The prediction fits 1/f. Its test now uses a resonator whose frequency goes as 1/C, and the notch bench lands within 0.1% at each corner.
