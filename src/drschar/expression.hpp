#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace drs {

// boolean expression over pin and node names, in Liberty's syntax (! & | ^ and parentheses)
class Expression {
public:
    Expression() = default;
    explicit Expression(const std::string& text);

    bool eval(const std::map<std::string, bool>& values) const;
    std::vector<std::string> names() const;
    const std::string& text() const { return source; }
    bool empty() const { return !root; }

    struct Node;

private:
    std::string source;
    std::shared_ptr<const Node> root;
};

}  // namespace drs
