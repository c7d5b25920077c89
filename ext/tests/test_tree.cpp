#include "check.hpp"

using strandnum::Network;

namespace {

// The hand tree, a chain from the port:
//
//   port 0 --R1 = 2 kOhm-- 1 --R2 = 3 kOhm-- 2,   C0 = 1 fF, C1 = 2 fF, C2 = 4 fF.
//
// y1 = C0 + C1 + C2 = 7 fF.
// The Elmore delays are T1 = R1 (C1 + C2) = 12 ps and T2 = T1 + R2 C2 = 24 ps, so
// y2 = -(C1 T1 + C2 T2) = -(24 + 96) = -120 fF ps.
// The second voltage moments are m1 = R1 (C1 T1 + C2 T2) = 240 ps^2 and
// m2 = m1 + R2 C2 T2 = 240 + 288 = 528 ps^2, so y3 = C1 m1 + C2 m2 = 480 + 2112 = 2592 fF ps^2.
Network chain()
{
    Network net;
    net.name = "chain";
    net.nodes = 3;
    net.resistors = {{0, 1, 2.0}, {1, 2, 3.0}};
    net.capacitors = {{0, 1.0}, {1, 2.0}, {2, 4.0}};
    net.ports = {0};
    return net;
}

// the same chain numbered from its far end, resistors reversed and a capacitor split in two
Network chain_reversed()
{
    Network net;
    net.name = "reversed";
    net.nodes = 3;
    net.resistors = {{0, 1, 3.0}, {1, 2, 2.0}};
    net.capacitors = {{1, 2.0}, {0, 1.5}, {2, 1.0}, {0, 2.5}};
    net.ports = {2};
    return net;
}

void hand_moments(const Network& net)
{
    std::vector<double> y = strandnum::tree_moments(net, 3);
    check::truth(net.name + ": four moments", y.size() == 4);
    check::truth(net.name + ": y0 is zero on a tree", y[0] == 0.0);
    check::near(net.name + ": y1", y[1], 7.0, 1e-9);
    check::near(net.name + ": y2", y[2], -120.0, 1e-9);
    check::near(net.name + ": y3", y[3], 2592.0, 1e-9);
}

}

int main()
{
    hand_moments(chain());
    hand_moments(chain_reversed());

    // the pin capacitance alone, at order 1
    std::vector<double> y = strandnum::tree_moments(chain(), 1);
    check::truth("order 1 gives y0 and y1", y.size() == 2 && y[1] == 7.0);

    // a resistor from the far end back to the port closes a loop
    Network loop = chain();
    loop.name = "loop";
    loop.resistors.push_back({2, 0, 5.0});
    check::refused("loop", "loop", "closes a resistor loop", [&] { strandnum::tree_moments(loop, 3); });

    // two resistors in parallel are a loop too
    Network parallel = chain();
    parallel.name = "parallel";
    parallel.resistors.push_back({1, 0, 4.0});
    check::refused("parallel", "parallel", "closes a resistor loop",
                   [&] { strandnum::tree_moments(parallel, 3); });

    // a node with capacitance and no resistor
    Network floating = chain();
    floating.name = "floating";
    floating.nodes = 4;
    floating.capacitors.push_back({3, 1.0});
    check::refused("floating", "floating", "node 3 has no path to the port",
                   [&] { strandnum::tree_moments(floating, 3); });

    // a path to a rail is not a tree
    Network shunt = chain();
    shunt.name = "shunt";
    shunt.shunts = {{2, 0.1}};
    check::refused("shunt", "shunt", "shunt to a rail", [&] { strandnum::tree_moments(shunt, 3); });

    // a second port holds its node at the AC ground
    Network ports = chain();
    ports.name = "ports";
    ports.ports = {0, 2};
    check::refused("second port", "ports", "held at the AC ground", [&] { strandnum::tree_moments(ports, 3); });

    Network bare = chain();
    bare.name = "bare";
    bare.capacitors = {{1, 0.0}};
    check::refused("no capacitance", "bare", "no capacitance", [&] { strandnum::tree_moments(bare, 3); });

    Network empty;
    empty.name = "empty";
    check::refused("empty net", "empty", "empty", [&] { strandnum::tree_moments(empty, 3); });

    Network outside = chain();
    outside.name = "outside";
    outside.resistors[1].b = 3;
    check::refused("node out of range", "outside", "names node 3, outside 0..2",
                   [&] { strandnum::tree_moments(outside, 3); });

    check::refused("negative order", "chain", "negative", [&] { strandnum::tree_moments(chain(), -1); });

    return check::summary("tree");
}
