#include <numeric>
#include <vector>

#include "mna.hpp"

namespace strandnum {

namespace {

void check_order(const std::string& name, int order)
{
    if (order < 0)
        throw Error(name, "the order " + std::to_string(order) + " is negative");
}

// parents, resistances to them, parents first
struct Tree {
    std::vector<int> parent;
    std::vector<double> kohm;
    std::vector<int> order;
};

Tree grow_tree(const Network& net)
{
    if (!net.shunts.empty()) {
        throw Error(net.name, "node " + std::to_string(net.shunts.front().node) +
                                  " has a shunt to a rail, so the net is not a tree");
    }
    if (net.ports.size() > 1) {
        throw Error(net.name, "port node " + std::to_string(net.ports[1]) +
                                  " is held at the AC ground, so the net is not a tree");
    }

    // loops
    std::vector<int> set(net.nodes);
    std::iota(set.begin(), set.end(), 0);
    auto find = [&](int node) {
        while (set[node] != node) {
            set[node] = set[set[node]];
            node = set[node];
        }
        return node;
    };
    std::vector<std::vector<std::pair<int, double>>> branches(net.nodes);
    for (std::size_t k = 0; k < net.resistors.size(); ++k) {
        const Resistor& r = net.resistors[k];
        int a = find(r.a);
        int b = find(r.b);
        if (a == b) {
            throw Error(net.name, "resistor " + std::to_string(k) + " between nodes " +
                                      std::to_string(r.a) + " and " + std::to_string(r.b) +
                                      " closes a resistor loop");
        }
        set[a] = b;
        branches[r.a].emplace_back(r.b, r.kohm);
        branches[r.b].emplace_back(r.a, r.kohm);
    }

    // breadth first from the port
    Tree tree;
    tree.parent.assign(net.nodes, -1);
    tree.kohm.assign(net.nodes, 0.0);
    std::vector<bool> seen(net.nodes, false);
    int root = net.ports.front();
    seen[root] = true;
    tree.order.push_back(root);
    for (std::size_t k = 0; k < tree.order.size(); ++k) {
        int node = tree.order[k];
        for (auto [next, kohm] : branches[node]) {
            if (seen[next])
                continue;
            seen[next] = true;
            tree.parent[next] = node;
            tree.kohm[next] = kohm;
            tree.order.push_back(next);
        }
    }
    for (int node = 0; node < net.nodes; ++node) {
        if (!seen[node])
            throw Error(net.name, "node " + std::to_string(node) + " has no path to the port (floating)");
    }
    return tree;
}

}

std::vector<double> tree_moments(const Network& net, int order)
{
    check(net);
    check_order(net.name, order);
    Tree tree = grow_tree(net);

    std::vector<double> cap(net.nodes, 0.0);
    for (const Capacitor& c : net.capacitors)
        cap[c.node] += c.ff;

    // The port is held at 1 V, so every node starts at voltage moment 1 and the port's
    // higher moments are 0. Moment j of Y is the charge moment j-1 summed over the tree.
    std::vector<double> y(order + 1, 0.0);
    std::vector<double> voltage(net.nodes, 1.0);
    std::vector<double> charge(net.nodes);
    int root = tree.order.front();
    for (int j = 1; j <= order; ++j) {
        // leaves to root: the charge below each node
        for (int node = 0; node < net.nodes; ++node)
            charge[node] = cap[node] * voltage[node];
        for (auto it = tree.order.rbegin(); it != tree.order.rend() - 1; ++it)
            charge[tree.parent[*it]] += charge[*it];
        y[j] = charge[root];

        // root to leaves: the drop across each resistor
        voltage[root] = 0.0;
        for (auto it = tree.order.begin() + 1; it != tree.order.end(); ++it)
            voltage[*it] = voltage[tree.parent[*it]] - tree.kohm[*it] * charge[*it];
    }

    require_finite(net.name, y, "a moment");
    return y;
}

std::vector<double> mna_moments(const Network& net, int order)
{
    check(net);
    check_order(net.name, order);
    check_dc_paths(net);

    Mna mna = assemble(net);
    Factor lu(net.name, mna.G);

    // r0 = G^-1 b, r(k) = -G^-1 C r(k-1), y(k) = b^T r(k) with b the first port's column
    Eigen::VectorXd b = mna.B.col(0);
    std::vector<double> y(order + 1);
    Eigen::VectorXd r = lu.solve(b);
    y[0] = b.dot(r);
    for (int k = 1; k <= order; ++k) {
        r = lu.solve(-(mna.C * r));
        y[k] = b.dot(r);
    }

    require_finite(net.name, y, "a moment");
    return y;
}

}
