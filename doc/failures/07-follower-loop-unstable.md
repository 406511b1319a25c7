# Conveyor follower loop unstable at first

**Seen.** On the conveyor's development bench, the first conveyor had -20 deg of phase margin with the loop broken at fb.

**Cause.** The pole of RLS with the capacitance at fb, a slow class-AB path (gain 2 through sub-uA diodes), and a d9 pole that was not dominant enough.

**Fix.** A 0.5 pF gate-capacitor bypass across RLS, class-AB gain 1 with short-L diodes, and 2.3 pF with a series resistor at d9. The full sign-off run reads 66.3 deg at worst at tt and 48.7 deg at slow, -20 C, sampler in track and in hold.
