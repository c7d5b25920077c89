#include <Eigen/Dense>

#include "check.hpp"

using strandnum::Network;

namespace {

// Moments by a dense nodal solve, as a second method: the port node at 1 V, the other nodes
// free, all C to ground so that C is diagonal.
//   G_ff m0 = -G_fp,  G_ff mk = -C_ff m(k-1),
//   y0 = G_pp + G_pf m0,  y1 = C_p + G_pf m1,  yk = G_pf mk.
std::vector<double> dense_moments(const Network& net, int order)
{
    int n = net.nodes;
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(n, n);
    Eigen::VectorXd c = Eigen::VectorXd::Zero(n);
    for (const auto& r : net.resistors) {
        g(r.a, r.a) += 1 / r.kohm;
        g(r.b, r.b) += 1 / r.kohm;
        g(r.a, r.b) -= 1 / r.kohm;
        g(r.b, r.a) -= 1 / r.kohm;
    }
    for (const auto& shunt : net.shunts)
        g(shunt.node, shunt.node) += shunt.ms;
    for (const auto& cap : net.capacitors)
        c(cap.node) += cap.ff;

    // the port's row and the free nodes' block
    int port = net.ports.front();
    std::vector<int> free;
    for (int node = 0; node < n; ++node) {
        if (node != port)
            free.push_back(node);
    }
    int count = static_cast<int>(free.size());
    Eigen::MatrixXd g_ff(count, count);
    Eigen::VectorXd g_fp(count), c_ff(count);
    for (int i = 0; i < count; ++i) {
        g_fp(i) = g(free[i], port);
        c_ff(i) = c(free[i]);
        for (int j = 0; j < count; ++j)
            g_ff(i, j) = g(free[i], free[j]);
    }

    Eigen::FullPivLU<Eigen::MatrixXd> lu(g_ff);
    std::vector<double> y(order + 1);
    Eigen::VectorXd voltage = lu.solve(-g_fp);
    y[0] = g(port, port) + g_fp.dot(voltage);
    for (int k = 1; k <= order; ++k) {
        voltage = lu.solve(-(c_ff.asDiagonal() * voltage).eval());
        y[k] = g_fp.dot(voltage) + (k == 1 ? c(port) : 0.0);
    }
    return y;
}

void same(const std::string& what, const std::vector<double>& got, const std::vector<double>& want,
          double zero)
{
    check::truth(what + ": as many moments", got.size() == want.size());
    for (std::size_t k = 0; k < got.size() && k < want.size(); ++k)
        check::near(what + ": y" + std::to_string(k), got[k], want[k], 1e-9, zero);
}

// a tree with a branch on each side of the port, port in the middle
Network branched()
{
    Network net;
    net.name = "branched";
    net.nodes = 6;
    net.resistors = {{2, 0, 0.4}, {0, 1, 1.3}, {2, 3, 0.7}, {3, 4, 2.1}, {3, 5, 0.05}};
    net.capacitors = {{0, 0.8}, {1, 2.2}, {2, 0.3}, {3, 1.1}, {4, 0.6}, {5, 3.4}};
    net.ports = {2};
    return net;
}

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

// a square of four nodes with one diagonal, so two loops
Network mesh()
{
    Network net;
    net.name = "mesh";
    net.nodes = 4;
    net.resistors = {{0, 1, 1.0}, {1, 2, 2.0}, {2, 3, 0.5}, {3, 0, 1.5}, {0, 2, 3.0}};
    net.capacitors = {{1, 1.2}, {2, 0.7}, {3, 2.5}, {0, 0.4}};
    net.ports = {0};
    return net;
}

}

int main()
{
    // trees, against the recursion
    for (const Network& net : {chain(), branched()}) {
        std::vector<double> tree = strandnum::tree_moments(net, 6);
        std::vector<double> mna = strandnum::mna_moments(net, 6);
        check::near(net.name + ": y0 is zero", mna[0], 0.0, 0, 1e-12);
        tree[0] = mna[0];
        same(net.name + ": mna against tree", mna, tree, 0);
    }

    // meshes, against the dense solve, with and without a path to a rail
    Network loops = mesh();
    same("mesh", strandnum::mna_moments(loops, 6), dense_moments(loops, 6), 1e-12);
    loops.shunts = {{2, 0.3}};
    same("mesh with shunt", strandnum::mna_moments(loops, 6), dense_moments(loops, 6), 1e-12);
    check::refused("mesh to tree_moments", "mesh", "closes a resistor loop",
                   [&] { strandnum::tree_moments(mesh(), 3); });

    // A driven output seen through its wire: the port has C0 = 1 fF, a wire of R = 0.2 kOhm
    // leads to the drain with C1 = 2 fF, and the conducting channel is g = 0.25 mS to the rail.
    // y0 = 1 / (R + 1/g) = 1 / 4.2 = 5/21 mS.
    // y1 = C0 + C1 / (1 + g R)^2 = 1 + 2 / 1.1025 = 1241/441 fF.
    Network channel;
    channel.name = "channel";
    channel.nodes = 2;
    channel.resistors = {{0, 1, 0.2}};
    channel.shunts = {{1, 0.25}};
    channel.capacitors = {{0, 1.0}, {1, 2.0}};
    channel.ports = {0};
    std::vector<double> y = strandnum::mna_moments(channel, 3);
    check::near("channel: y0", y[0], 5.0 / 21.0, 1e-9);
    check::near("channel: y1", y[1], 1241.0 / 441.0, 1e-9);
    same("channel", y, dense_moments(channel, 3), 0);

    // the channel at the port itself: y0 is its conductance
    channel.name = "channel at port";
    channel.shunts = {{0, 0.25}};
    check::near("channel at port: y0", strandnum::mna_moments(channel, 1)[0], 0.25, 1e-12);

    // With a second port at node 1, held at 0 V, the first port sees C0 and R alone:
    // y0 = 1/R = 0.5 mS, y1 = C0 = 1 fF, y2 = 0.
    Network two;
    two.name = "two ports";
    two.nodes = 2;
    two.resistors = {{0, 1, 2.0}};
    two.capacitors = {{0, 1.0}, {1, 3.0}};
    two.ports = {0, 1};
    y = strandnum::mna_moments(two, 2);
    check::near("two ports: y0", y[0], 0.5, 1e-12);
    check::near("two ports: y1", y[1], 1.0, 1e-12);
    check::near("two ports: y2", y[2], 0.0, 0, 1e-12);

    // a node with no resistor at all
    Network floating = mesh();
    floating.nodes = 5;
    floating.capacitors.push_back({4, 1.0});
    check::refused("floating", "mesh", "node 4 has no DC path", [&] { strandnum::mna_moments(floating, 2); });

    // an island of two nodes joined to each other only
    Network island = mesh();
    island.nodes = 6;
    island.resistors.push_back({4, 5, 1.0});
    check::refused("island", "mesh", "node 4 has no DC path", [&] { strandnum::mna_moments(island, 2); });

    Network twice = mesh();
    twice.ports = {0, 0};
    check::refused("port twice", "mesh", "port twice", [&] { strandnum::mna_moments(twice, 2); });

    Network negative = mesh();
    negative.capacitors[1].ff = -1;
    check::refused("negative capacitance", "mesh", "capacitor 1", [&] { strandnum::mna_moments(negative, 2); });

    Network open = mesh();
    open.resistors[0].kohm = 0;
    check::refused("zero resistance", "mesh", "resistor 0", [&] { strandnum::mna_moments(open, 2); });

    return check::summary("mna");
}
