# Latency taken from the start-up

In the first transistor runs the logic took its first decision about 2 ns after time zero, while vddl was still rising from zero and one reference edge made no decision at all. The measured latency then depended on where the start-up put the first retimer window. The d_cosim wrapper now keeps early and late from the logic until 7 ns, so the decision it drops and the one it takes both come from a settled line, with ten or more reference cycles one code from lock before them.
