# LU.b's farthest point: growth too slow, first search did not finish

**Seen:** the first measure of LU.b grew the ties by a disk (a 512-gon) and
bisected on the radius: 11 s on 1,200 N+ fingers among 480 short tie
pieces. Growing by sweeping the tie edges and placing a disk at each vertex
took 73 s there, and 52 s on four N+ rows among 432 tie squares (0.75 s
with long tie strips instead). The branch and bound that replaced it, with
boxes halved across their longer side and bounded by distance at the
centre plus half the diagonal, had not finished the four rows between long
tie strips after 15 minutes.

**Cause:** the disks of neighbouring ties overlap, and the boolean operation
works through every one of their edges at every step. The search kept
every box along a ridge where the distance is the same (the mid-line
between two parallel tie strips): centre plus half diagonal never drops
below the farthest distance there, and halving along the ridge never
closes the gap. With a tighter bound (min over tie segments of the max over
the corners), a box on a kink kept being halved across its short side when
neither half lowered the bound, on a random drawing.

**Fix:** each box is bounded by min over tie segments of max over its
corners (exact where one segment is nearest), halved across the axis that
lowers that bound, or across its longer side where neither does, and the
search stops with a failure if it ever holds a million boxes. The four rows
took 0.45 s and the 432 squares 3.0 s. On 80 random drawings of boxes the
point it reports lies on N+ and at exactly its distance from the ties, and
the ties grown by that distance plus 0.6 nm (a circumscribed 512-gon or
1024-gon) cover all of the N+.
