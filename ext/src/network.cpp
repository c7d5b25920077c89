#include <numeric>
#include <sstream>
#include <vector>

#include "mna.hpp"

namespace strandnum {

Error::Error(const std::string& net, const std::string& message)
    : std::runtime_error(net + ": " + message), net_(net)
{
}

namespace {

std::string describe(const char* what, std::size_t index)
{
    std::ostringstream out;
    out << what << ' ' << index;
    return out.str();
}

void check_node(const Network& net, int node, const std::string& where)
{
    if (node < 0 || node >= net.nodes) {
        std::ostringstream out;
        out << where << " names node " << node << ", outside 0.." << net.nodes - 1;
        throw Error(net.name, out.str());
    }
}

}

void check(const Network& net)
{
    if (net.nodes <= 0)
        throw Error(net.name, "the net is empty (no nodes)");
    if (net.ports.empty())
        throw Error(net.name, "the net has no port");

    std::vector<bool> held(net.nodes, false);
    for (std::size_t k = 0; k < net.ports.size(); ++k) {
        int node = net.ports[k];
        check_node(net, node, describe("port", k));
        if (held[node])
            throw Error(net.name, "node " + std::to_string(node) + " is listed as a port twice");
        held[node] = true;
    }

    for (std::size_t k = 0; k < net.resistors.size(); ++k) {
        const Resistor& r = net.resistors[k];
        std::string where = describe("resistor", k);
        check_node(net, r.a, where);
        check_node(net, r.b, where);
        if (r.a == r.b)
            throw Error(net.name, where + " joins node " + std::to_string(r.a) + " to itself");
        if (!(std::isfinite(r.kohm) && r.kohm > 0))
            throw Error(net.name, where + " has a resistance that is not positive and finite");
    }

    for (std::size_t k = 0; k < net.shunts.size(); ++k) {
        const Shunt& g = net.shunts[k];
        std::string where = describe("shunt", k);
        check_node(net, g.node, where);
        if (!(std::isfinite(g.ms) && g.ms > 0))
            throw Error(net.name, where + " has a conductance that is not positive and finite");
    }

    double total = 0;
    for (std::size_t k = 0; k < net.capacitors.size(); ++k) {
        const Capacitor& c = net.capacitors[k];
        std::string where = describe("capacitor", k);
        check_node(net, c.node, where);
        if (!(std::isfinite(c.ff) && c.ff >= 0))
            throw Error(net.name, where + " has a capacitance that is negative or not finite");
        total += c.ff;
    }
    if (!(total > 0))
        throw Error(net.name, "the net has no capacitance");
}

void check_dc_paths(const Network& net)
{
    // union of the resistors' ends, with one extra root for the AC ground
    int ground = net.nodes;
    std::vector<int> parent(net.nodes + 1);
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int node) {
        while (parent[node] != node) {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        return node;
    };
    auto join = [&](int a, int b) { parent[find(a)] = find(b); };

    for (const Resistor& r : net.resistors)
        join(r.a, r.b);
    for (const Shunt& g : net.shunts)
        join(g.node, ground);
    for (int port : net.ports)
        join(port, ground);

    for (int node = 0; node < net.nodes; ++node) {
        if (find(node) != find(ground))
            throw Error(net.name, "node " + std::to_string(node) +
                                      " has no DC path to a port or a rail (floating)");
    }
}

void check(const Reduced& model)
{
    const std::string& name = reduced_name;
    Eigen::Index q = model.G.rows();
    if (q == 0)
        throw Error(name, "the reduced model is empty");
    if (model.G.cols() != q)
        throw Error(name, "G~ is not square");
    if (model.C.rows() != q || model.C.cols() != q)
        throw Error(name, "C~ is not the size of G~");
    if (model.B.rows() != q || model.B.cols() == 0)
        throw Error(name, "B~ has not as many rows as G~, or no column");
    require_finite(name, model.G.reshaped(), "an entry of G~");
    require_finite(name, model.C.reshaped(), "an entry of C~");
    require_finite(name, model.B.reshaped(), "an entry of B~");
    if (model.C.cwiseAbs().maxCoeff() == 0)
        throw Error(name, "the reduced model has no capacitance (C~ is zero)");
}

Mna assemble(const Network& net)
{
    int n = net.nodes;
    int p = static_cast<int>(net.ports.size());
    using Entry = Eigen::Triplet<double>;

    // conductance, with each port source's incidence
    std::vector<Entry> g;
    for (const Resistor& r : net.resistors) {
        double value = 1.0 / r.kohm;
        g.emplace_back(r.a, r.a, value);
        g.emplace_back(r.b, r.b, value);
        g.emplace_back(r.a, r.b, -value);
        g.emplace_back(r.b, r.a, -value);
    }
    for (const Shunt& shunt : net.shunts)
        g.emplace_back(shunt.node, shunt.node, shunt.ms);
    for (int k = 0; k < p; ++k) {
        g.emplace_back(net.ports[k], n + k, -1.0);
        g.emplace_back(n + k, net.ports[k], 1.0);
    }

    // capacitance to the AC ground
    std::vector<Entry> c;
    for (const Capacitor& cap : net.capacitors)
        c.emplace_back(cap.node, cap.node, cap.ff);

    Mna mna;
    mna.G.resize(n + p, n + p);
    mna.G.setFromTriplets(g.begin(), g.end());
    mna.C.resize(n + p, n + p);
    mna.C.setFromTriplets(c.begin(), c.end());
    mna.B = Eigen::MatrixXd::Zero(n + p, p);
    for (int k = 0; k < p; ++k)
        mna.B(n + k, k) = 1.0;
    return mna;
}

Factor::Factor(const std::string& name, const Eigen::SparseMatrix<double>& g)
{
    lu_.compute(g);
    if (lu_.info() != Eigen::Success)
        throw Error(name, "G is singular (" + lu_.lastErrorMessage() + ")");
}

}
