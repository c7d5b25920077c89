#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include <Eigen/Dense>

// Units are kOhm, mS, fF and ps, so that an RC product is in ps, s is in 1/ps and an
// admittance is in mS.
namespace strandnum {

// every refusal carries the net's name, or "reduced" for a reduced model
class Error : public std::runtime_error {
public:
    Error(const std::string& net, const std::string& message);
    const std::string& net() const { return net_; }

private:
    std::string net_;
};

struct Resistor {
    int a;
    int b;
    double kohm;
};

// a conductance from a node to an ideal rail, which is the AC ground
struct Shunt {
    int node;
    double ms;
};

// a capacitor from a node to the AC ground
struct Capacitor {
    int node;
    double ff;
};

// Nodes are numbered 0 .. nodes-1 and the first port is the driving point. Each port is
// held by a voltage source, so the admittance seen at one port has the others at 0 V.
struct Network {
    std::string name;
    int nodes = 0;
    std::vector<Resistor> resistors;
    std::vector<Shunt> shunts;
    std::vector<Capacitor> capacitors;
    std::vector<int> ports;
};

// G~ x + s C~ x = B~ u, i = B~^T x
struct Reduced {
    Eigen::MatrixXd G;
    Eigen::MatrixXd C;
    Eigen::MatrixXd B;
    bool clamped = false;
};

// the moments y0 .. yK of Y(s) = y0 + y1 s + y2 s^2 + ... at the first port
std::vector<double> tree_moments(const Network& net, int order);
std::vector<double> mna_moments(const Network& net, int order);
std::vector<double> reduced_moments(const Reduced& model, int order);

Reduced prima(const Network& net, int columns);

// poles in 1/ps, slowest first
std::vector<std::complex<double>> poles(const Reduced& model);

// the least eigenvalue of C~ over the largest magnitude among them
double min_eig(const Reduced& model);

// Y(jw) at the ports, p x p in mS, for each frequency in GHz
std::vector<Eigen::MatrixXcd> admittance(const Network& net, const std::vector<double>& ghz);
std::vector<Eigen::MatrixXcd> admittance(const Reduced& model, const std::vector<double>& ghz);

}
