# Synthetic case edges past the end of the run

The first synthetic waveforms had a last edge starting after 60 ns, so the generator appended its closing breakpoint at 60 ns behind later ones and np.interp read a non-monotonic table. The closing breakpoint is now placed one UI after the latest edge and the output grid is clipped at the run end.
