# Band table moved by its time step

The model bench's vmid points were sized from the band above and given the step that its level points take, 50 steps of 1.15 times the band's frequency, in place of the step from the bounds of every corner. On the tree of 5d25eda at tt every band at vmid then read 0.05% slower, as the levels at vmid already did beside the vmid points, and the logic's trim at N = 22 moved from code 5 to 6, which moved bw_mhz there from 10.85 to 12.29 MHz. A shorter window moved no band by more than 3e-5, so the step, not the window, sets the difference. The vmid points now keep their step from the corner bounds and take only their window from the band above, and the table reads within 2e-5 of the old one. The trim at N = 22 sits within about 0.05% of ring frequency from a code boundary at tt.
