Gate-line tracks of the bias legs
=================================

With the bias legs at the ends of the bottom row, the lower channel first gave each net a track in the order of the row, so NBIAS and NCAS lay among the sensing follower's nets. The extraction of ``signoff run signoff/phr_pair.toml -j 2`` put 16.3 fF on NBIAS from nets that move when the pair wakes (VSS, NCAS and the legs' own nodes between MC and MN left out), 9.4 fF of it from the source of the sensing follower's shunt device M3, against 0.4 fF from the same node on the reference side. NBIAS and NCAS are shared by every pair that one bias serves, so a waking pair would kick the current of a pair being read, and more from one side than from the other.

NCAS and NBIAS now take the two tracks farthest from the row, beside the VSS track, where only their own stubs cross them. The same run on the new layout puts 3.8 fF on NBIAS from the moving nets, at most 0.9 fF from any one of them (IBR), and NBIAS has 66.4 fF to VSS and 29.9 fF to NCAS. The follower pair's rows did not move.
