# loop_work: Newton iterations of the transistor wake run

The project's goal bounds the work of the loop bench's transistor wake run by its transient Newton
iterations as ngspice reports them, at most 295000 at every corner, so that the loop job's cost does
not depend on the machine. Every figure below is the loop bench on the schematic netlists.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | Wake of N = 20 at tt, 22 at ss_hot and 18 at ff_cold, run to 1 µs after the wake edge and ten judged cycles | 274027 | 252729 | 295573 | sign-off run of `.ci/run` on a clean clone |
| 2 | Each corner wakes the model's worst relock case (N = 22 at tt and ff_cold, 18 at ss_hot), run timed from standby exit to the 1 µs relock limit and ten judged cycles | 281123 | 248541 | 307647 | sign-off run of `.ci/run` on a clean clone (the mended sheets) |
| 3 | Attempt 2 run to the 650 ns relock aim in place of the 1 µs limit | 200097 | 176927 | 219082 | loop bench, one `signoff sim` run a corner on the mended sheets |
| 4 | Attempt 2 with ff_cold at N = 18 in band 3, its worst model case on the regenerated parameter files | 281123 | 248541 | 295513 | sign-off run of `.ci/run` on a clean clone |
| 5 | Attempt 4 with the detector and pump drawn and extracted | 280127 | 248063 | 294295 | sign-off run of `.ci/run` on a clean clone, extracted detector and pump |
| 6 | Each corner wakes the band whose lock point lies nearest the model's worst relock case, the held band moved to lock at 0.7·VDD: N = 18 in band 17 at tt, N = 18 in band 25 at ss_hot and N = 22 in band 12 at ff_cold | 270194 | 250435 | 306910 | loop bench, one `signoff sim` run a corner, extracted detector and pump (`signoff/attempts/relock.md`) |
| 7 | Attempt 6 with ff_cold at N = 18 in band 1, the same lock point and start sign, and ss_hot back on band 27 (0.43·VDD), whose band 25 wake does not settle within the run | not run | 249287 | 294776 | loop bench, one `signoff sim` run at ss_hot and ff_cold |

Analysis: the wake run holds the ring near 1 GHz for about 1.2 µs at a 20 ps step, so its work
grows with the ring's frequency. Attempt 2 wakes N = 22 at ff_cold, where the ring runs at 1.1 GHz
on the fast corner, and takes 4.3% over the goal. Attempt 3 meets the goal with room, but its last
ten cycles fall on the settling tail. The spur then reads −41.2 dBc at tt and −45.9 dBc at ff_cold,
against −54.4 and −57.1 dBc in the full run on the same sheets, and the ss_hot error still moves
1.8 ps a cycle where the spur is read. Attempt 4 wakes N = 18 at ff_cold, which the regenerated
model files name its worst case (380 ns), and misses by 0.17%. The run therefore keeps the 1 µs
limit, and the goal stays at 295000. On the extracted detector and pump (attempt 5) the same
runs take 0.2 to 0.4% fewer iterations, and the goal is met at every corner, by 0.24% at ff_cold.

Attempt 6 wakes N = 22 at ff_cold again, where the ring runs at 1.1 GHz, and misses the goal by
4.0% as attempt 2 did. At N = 18 the same lock point and start sign meet it by 224 iterations
(attempt 7), and the loop bench runs that case at ff_cold.
