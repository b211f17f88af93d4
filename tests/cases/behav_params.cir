* synthetic deck for tests/test_behav.py: .param lines as loop.cir writes them
.param fref   = 125e6      $ reference, Hz
.param f0 = 4.38e9  f1 = 4.33e9
.param kvco   = 100e6
R1 a 0 {kvco}
.end
