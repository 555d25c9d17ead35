# Operating point of the tuning bench

The tuning bench runs about a hundred operating points per corner. Started from zero, some of them at ss and ff print singular-matrix warnings on internal device nodes (drain and thermal nodes of BSIM-CMG) before source stepping recovers. The solution is correct, but the run is rejected as failed. No single option avoided it at every corner: `gmin=1e-10`, `noopiter` and `gminsteps=0` each cleared some cases and not others. The bench therefore reruns a deck that meets a singular matrix with the next of these settings, in a fixed order.
