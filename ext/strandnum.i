%module strandnum

%{
#include <cmath>
#include <limits>

#include "strandnum.hpp"

namespace {

// Adding 0.0 turns -0.0 into 0.0, which would otherwise print as "-0.0".
Tcl_Obj* number(double value)
{
    return Tcl_NewDoubleObj(value + 0.0);
}

// a matrix as a list of rows
Tcl_Obj* rows_of(const Eigen::MatrixXd& matrix)
{
    Tcl_Obj* rows = Tcl_NewListObj(0, nullptr);
    for (Eigen::Index i = 0; i < matrix.rows(); ++i) {
        Tcl_Obj* row = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index j = 0; j < matrix.cols(); ++j)
            Tcl_ListObjAppendElement(nullptr, row, number(matrix(i, j)));
        Tcl_ListObjAppendElement(nullptr, rows, row);
    }
    return rows;
}

Tcl_Obj* complex_of(std::complex<double> value)
{
    Tcl_Obj* pair[2] = {number(value.real()), number(value.imag())};
    return Tcl_NewListObj(2, pair);
}

// a node index sent as a double by strandnum.tcl
int node_of(const std::string& name, double value, const char* where)
{
    if (!(std::floor(value) == value && std::abs(value) < std::numeric_limits<int>::max()))
        throw strandnum::Error(name, std::string(where) + " names a node that is not a whole number");
    return static_cast<int>(value);
}

// the network from the flat lists of strandnum.tcl
strandnum::Network network(const std::string& name, int nodes, const std::vector<double>& resistors,
                           const std::vector<double>& shunts, const std::vector<double>& caps,
                           const std::vector<int>& ports)
{
    if (resistors.size() % 3 || shunts.size() % 2 || caps.size() % 2)
        throw strandnum::Error(name, "a resistor, shunt or capacitor has the wrong number of fields");

    strandnum::Network net;
    net.name = name;
    net.nodes = nodes;
    for (std::size_t k = 0; k < resistors.size(); k += 3) {
        net.resistors.push_back({node_of(name, resistors[k], "a resistor"),
                                 node_of(name, resistors[k + 1], "a resistor"), resistors[k + 2]});
    }
    for (std::size_t k = 0; k < shunts.size(); k += 2)
        net.shunts.push_back({node_of(name, shunts[k], "a shunt"), shunts[k + 1]});
    for (std::size_t k = 0; k < caps.size(); k += 2)
        net.capacitors.push_back({node_of(name, caps[k], "a capacitor"), caps[k + 1]});
    net.ports = ports;
    return net;
}

strandnum::Reduced reduced(const std::vector<double>& g, const std::vector<double>& c,
                           const std::vector<double>& b, int q, int p)
{
    std::size_t square = static_cast<std::size_t>(q) * q;
    if (q < 1 || p < 1 || g.size() != square || c.size() != square ||
        b.size() != static_cast<std::size_t>(q) * p)
        throw strandnum::Error("reduced", "the matrices do not have the sizes q x q, q x q and q x p");

    // the lists hold the rows in turn, and Eigen stores by columns
    using Rows = Eigen::Matrix<double, Eigen::Dynamic, Eigen::Dynamic, Eigen::RowMajor>;
    strandnum::Reduced model;
    model.G = Eigen::Map<const Rows>(g.data(), q, q);
    model.C = Eigen::Map<const Rows>(c.data(), q, q);
    model.B = Eigen::Map<const Rows>(b.data(), q, p);
    return model;
}

// Names the net in a failure that is not already a refusal, such as std::bad_alloc.
template <typename Command>
auto guard(const std::string& name, Command command) -> decltype(command())
{
    try {
        return command();
    } catch (const strandnum::Error&) {
        throw;
    } catch (const std::exception& failure) {
        throw strandnum::Error(name, failure.what());
    }
}

}
%}

%include <std_string.i>

%typemap(in) const std::vector<double>& (std::vector<double> values) {
    Tcl_Size count;
    Tcl_Obj** items;
    if (Tcl_ListObjGetElements(interp, $input, &count, &items) != TCL_OK)
        SWIG_fail;
    for (Tcl_Size k = 0; k < count; ++k) {
        double value;
        if (Tcl_GetDoubleFromObj(interp, items[k], &value) != TCL_OK)
            SWIG_fail;
        values.push_back(value);
    }
    $1 = &values;
}

%typemap(in) const std::vector<int>& (std::vector<int> values) {
    Tcl_Size count;
    Tcl_Obj** items;
    if (Tcl_ListObjGetElements(interp, $input, &count, &items) != TCL_OK)
        SWIG_fail;
    for (Tcl_Size k = 0; k < count; ++k) {
        int value;
        if (Tcl_GetIntFromObj(interp, items[k], &value) != TCL_OK)
            SWIG_fail;
        values.push_back(value);
    }
    $1 = &values;
}

%typemap(out) std::vector<double> {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (double value : $1)
        Tcl_ListObjAppendElement(nullptr, list, number(value));
    Tcl_SetObjResult(interp, list);
}

%typemap(out) std::vector<std::complex<double>> {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (std::complex<double> value : $1)
        Tcl_ListObjAppendElement(nullptr, list, complex_of(value));
    Tcl_SetObjResult(interp, list);
}

%typemap(out) std::vector<Eigen::MatrixXcd> {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (const Eigen::MatrixXcd& y : $1) {
        Tcl_Obj* rows = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index i = 0; i < y.rows(); ++i) {
            Tcl_Obj* row = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index j = 0; j < y.cols(); ++j)
                Tcl_ListObjAppendElement(nullptr, row, complex_of(y(i, j)));
            Tcl_ListObjAppendElement(nullptr, rows, row);
        }
        Tcl_ListObjAppendElement(nullptr, list, rows);
    }
    Tcl_SetObjResult(interp, list);
}

%typemap(out) strandnum::Reduced {
    Tcl_Obj* dict = Tcl_NewDictObj();
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj("G", -1), rows_of($1.G));
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj("C", -1), rows_of($1.C));
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj("B", -1), rows_of($1.B));
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj("q", -1), Tcl_NewIntObj(static_cast<int>($1.G.rows())));
    Tcl_DictObjPut(nullptr, dict, Tcl_NewStringObj("clamped", -1), Tcl_NewIntObj($1.clamped ? 1 : 0));
    Tcl_SetObjResult(interp, dict);
}

%exception {
    try {
        $action
    } catch (const strandnum::Error& refusal) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("strandnum: %s", refusal.what()));
        Tcl_SetErrorCode(interp, "STRANDNUM", refusal.net().c_str(), nullptr);
        SWIG_fail;
    } catch (const std::exception& failure) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("strandnum: unknown: %s", failure.what()));
        SWIG_fail;
    }
}

%inline %{
std::vector<double> tree_moments(const std::string& name, int nodes, const std::vector<double>& resistors,
                                 const std::vector<double>& shunts, const std::vector<double>& caps,
                                 const std::vector<int>& ports, int order)
{
    return guard(name, [&] {
        return strandnum::tree_moments(network(name, nodes, resistors, shunts, caps, ports), order);
    });
}

std::vector<double> mna_moments(const std::string& name, int nodes, const std::vector<double>& resistors,
                                const std::vector<double>& shunts, const std::vector<double>& caps,
                                const std::vector<int>& ports, int order)
{
    return guard(name, [&] {
        return strandnum::mna_moments(network(name, nodes, resistors, shunts, caps, ports), order);
    });
}

strandnum::Reduced prima(const std::string& name, int nodes, const std::vector<double>& resistors,
                         const std::vector<double>& shunts, const std::vector<double>& caps,
                         const std::vector<int>& ports, int columns)
{
    return guard(name, [&] {
        return strandnum::prima(network(name, nodes, resistors, shunts, caps, ports), columns);
    });
}

std::vector<Eigen::MatrixXcd> admittance(const std::string& name, int nodes, const std::vector<double>& resistors,
                                         const std::vector<double>& shunts, const std::vector<double>& caps,
                                         const std::vector<int>& ports, const std::vector<double>& ghz)
{
    return guard(name, [&] {
        return strandnum::admittance(network(name, nodes, resistors, shunts, caps, ports), ghz);
    });
}

std::vector<double> reduced_moments(const std::vector<double>& g, const std::vector<double>& c,
                                    const std::vector<double>& b, int q, int p, int order)
{
    return guard("reduced", [&] { return strandnum::reduced_moments(reduced(g, c, b, q, p), order); });
}

std::vector<std::complex<double>> poles(const std::vector<double>& g, const std::vector<double>& c,
                                        const std::vector<double>& b, int q, int p)
{
    return guard("reduced", [&] { return strandnum::poles(reduced(g, c, b, q, p)); });
}

double min_eig(const std::vector<double>& g, const std::vector<double>& c, const std::vector<double>& b,
               int q, int p)
{
    return guard("reduced", [&] { return strandnum::min_eig(reduced(g, c, b, q, p)) + 0.0; });
}

std::vector<Eigen::MatrixXcd> reduced_admittance(const std::vector<double>& g, const std::vector<double>& c,
                                                 const std::vector<double>& b, int q, int p,
                                                 const std::vector<double>& ghz)
{
    return guard("reduced", [&] { return strandnum::admittance(reduced(g, c, b, q, p), ghz); });
}
%}
