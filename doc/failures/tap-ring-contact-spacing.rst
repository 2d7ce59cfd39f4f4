Tap ring contacts too close where two rings meet
================================================

Seen in the first DRC of the drawn preamp: six licon.2 errors in KLayout and ten in Magic, at
the points where the load ring stood on the sink ring and the misc ring stood under it, and
where the mirror ring stood on the pair ring.

Cause. Neighbouring rows share one side of their tap rings. A narrower ring's sides ended on
the middle of the wider ring's side, where the kit's ring contact runs on, so the end of the
side's contact stood 0.13 um from it (0.17 um needed). At a ring's own corner the kit stops
both contacts short, which is why single rings pass.

Fix. The rings of one stack (the three NMOS rows, the two PMOS rows) get one width, so the
rings only meet at their corners.
