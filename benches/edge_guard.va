`include "disciplines.vams"

module edge_guard(a);
    inout a;
    electrical a;

    parameter real first = 1e-6 from (0:inf);        // first clock edge
    parameter real spacing = 1.953125e-6 from (0:inf); // time between edges
    parameter real after = 20e-9 from (0:inf);       // window after each edge
    parameter real step = 0.5e-9 from (0:inf);       // largest step in the window

    real edges, since, next;

    analog begin
        I(a) <+ 0;

        // EDGE WINDOWS
        // Inside a window the step stays short, and before it the step ends on the edge.
        edges = floor(($abstime - first) / spacing);
        since = $abstime - (first + edges * spacing);
        next = first + (edges + 1) * spacing;
        if ($abstime >= first && since < after)
            $bound_step(step);
        else
            $bound_step(max(next - $abstime, step));
    end
endmodule
