# Grants too short for the catcher near zero phase

At 0.1 ps of phase error the mutex resolves about 35 ps later than usual at tt, so its grant started late and ended with the front-end reset, about 32 ps wide. The catcher's edge node dipped and recovered, and the early flag never came. The arbiter itself had decided correctly.

Fix: the reset path got two more inverters (the request is held about 25 ps longer), and the catcher pull-down stack went to 2 fins. A 0.1 ps grant now lasts about 50 ps at ss and sets the catcher within 25 ps at tt.
