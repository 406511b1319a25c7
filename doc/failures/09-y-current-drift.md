# Y current drifted with Y and with ib

**Seen.** The Y-port current changed by several hundred nA over the swing, and its offset moved with ib.

**Cause.** M7 left saturation as g rose, and mirrors of L=2 and L=8 ratio differently as the current changes.

**Fix.** Every mirror fed from ib uses L=8 (except MI4). The full sign-off run reads 21.6 nA at tt, -20 C, and 33.0 nA at slow, -20 C, against the project's 25 nA row, which stays open.
